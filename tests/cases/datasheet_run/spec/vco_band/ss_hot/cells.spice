* The cells of bench vco_band
* vco_pair
* cap_bank
