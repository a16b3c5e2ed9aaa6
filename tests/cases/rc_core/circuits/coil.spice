* The stand-in core has no coils.
