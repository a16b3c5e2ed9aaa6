* The cells of bench p1db
* lna_core
