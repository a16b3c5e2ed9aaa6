* The cells of bench iip3
* lna_core
