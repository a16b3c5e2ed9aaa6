* The attenuator has no core.
