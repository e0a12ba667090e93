* BOODLE wire loads at 1x: the corner's own wire_ff (0.15 fF at tt, ss and ff), nothing changed.
* signoff/boodle.toml includes spice/wire_x$wire.spice after the corner's parameters; [vars] wire = "1"
* is the sign-off configuration, `signoff run signoff/boodle.toml -D wire=2` the doubled variant.
