* The cells of bench gm_block
* gm, extracted by the project
