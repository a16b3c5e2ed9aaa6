* The attenuator needs no core: the sign-off netlist stands empty.
