* ==================================================================================================
* spice/wire_x1.spice: wire loads at 1x, the corner's own
* ==================================================================================================
