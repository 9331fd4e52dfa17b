* The cells of bench loopgain
* vco_pair, extracted by the project
* cap_bank, extracted by the project
* msspd, extracted by the project
* gm, extracted by the project
* loop_filter
