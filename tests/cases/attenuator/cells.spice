* The attenuator needs no leaf cells.
