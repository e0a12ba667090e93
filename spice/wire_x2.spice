* ==================================================================================================
* spice/wire_x2.spice: wire loads at 2x
* ==================================================================================================
* read after the corner's .param wire_ff=0.15; the later .param wins
.param wire_ff=0.3
