* The attenuator has no coils.
