* ==================================================================================================
* spice/dcdl.spice: resettable delay line of 32 cells
* ==================================================================================================
* Instantiate with a supply net not named like a parameter (the benches use vdd_line): ngspice-45
* reads a node past the 100th on an X line that matches a parameter name as that parameter.
.subckt dcdl clk_edge
+ scode[31] scode[30] scode[29] scode[28] scode[27] scode[26] scode[25] scode[24] scode[23]
+ scode[22] scode[21] scode[20] scode[19] scode[18] scode[17] scode[16] scode[15] scode[14]
+ scode[13] scode[12] scode[11] scode[10] scode[9] scode[8] scode[7] scode[6] scode[5] scode[4]
+ scode[3] scode[2] scode[1] scode[0]
+ scode_bar[31] scode_bar[30] scode_bar[29] scode_bar[28] scode_bar[27] scode_bar[26]
+ scode_bar[25] scode_bar[24] scode_bar[23] scode_bar[22] scode_bar[21] scode_bar[20]
+ scode_bar[19] scode_bar[18] scode_bar[17] scode_bar[16] scode_bar[15] scode_bar[14]
+ scode_bar[13] scode_bar[12] scode_bar[11] scode_bar[10] scode_bar[9] scode_bar[8] scode_bar[7]
+ scode_bar[6] scode_bar[5] scode_bar[4] scode_bar[3] scode_bar[2] scode_bar[1] scode_bar[0]
+ rcode[31] rcode[30] rcode[29] rcode[28] rcode[27] rcode[26] rcode[25] rcode[24] rcode[23]
+ rcode[22] rcode[21] rcode[20] rcode[19] rcode[18] rcode[17] rcode[16] rcode[15] rcode[14]
+ rcode[13] rcode[12] rcode[11] rcode[10] rcode[9] rcode[8] rcode[7] rcode[6] rcode[5] rcode[4]
+ rcode[3] rcode[2] rcode[1] rcode[0]
+ b0 b1 dl_out vdd vss
* cell 31 to cell 0
X31 clk_edge vss scode[31] scode_bar[31] rcode[31] b0 b1 d31 vdd vss dcdl_cell
X30 clk_edge d31 scode[30] scode_bar[30] rcode[30] b0 b1 d30 vdd vss dcdl_cell
X29 clk_edge d30 scode[29] scode_bar[29] rcode[29] b0 b1 d29 vdd vss dcdl_cell
X28 clk_edge d29 scode[28] scode_bar[28] rcode[28] b0 b1 d28 vdd vss dcdl_cell
X27 clk_edge d28 scode[27] scode_bar[27] rcode[27] b0 b1 d27 vdd vss dcdl_cell
X26 clk_edge d27 scode[26] scode_bar[26] rcode[26] b0 b1 d26 vdd vss dcdl_cell
X25 clk_edge d26 scode[25] scode_bar[25] rcode[25] b0 b1 d25 vdd vss dcdl_cell
X24 clk_edge d25 scode[24] scode_bar[24] rcode[24] b0 b1 d24 vdd vss dcdl_cell
X23 clk_edge d24 scode[23] scode_bar[23] rcode[23] b0 b1 d23 vdd vss dcdl_cell
X22 clk_edge d23 scode[22] scode_bar[22] rcode[22] b0 b1 d22 vdd vss dcdl_cell
X21 clk_edge d22 scode[21] scode_bar[21] rcode[21] b0 b1 d21 vdd vss dcdl_cell
X20 clk_edge d21 scode[20] scode_bar[20] rcode[20] b0 b1 d20 vdd vss dcdl_cell
X19 clk_edge d20 scode[19] scode_bar[19] rcode[19] b0 b1 d19 vdd vss dcdl_cell
X18 clk_edge d19 scode[18] scode_bar[18] rcode[18] b0 b1 d18 vdd vss dcdl_cell
X17 clk_edge d18 scode[17] scode_bar[17] rcode[17] b0 b1 d17 vdd vss dcdl_cell
X16 clk_edge d17 scode[16] scode_bar[16] rcode[16] b0 b1 d16 vdd vss dcdl_cell
X15 clk_edge d16 scode[15] scode_bar[15] rcode[15] b0 b1 d15 vdd vss dcdl_cell
X14 clk_edge d15 scode[14] scode_bar[14] rcode[14] b0 b1 d14 vdd vss dcdl_cell
X13 clk_edge d14 scode[13] scode_bar[13] rcode[13] b0 b1 d13 vdd vss dcdl_cell
X12 clk_edge d13 scode[12] scode_bar[12] rcode[12] b0 b1 d12 vdd vss dcdl_cell
X11 clk_edge d12 scode[11] scode_bar[11] rcode[11] b0 b1 d11 vdd vss dcdl_cell
X10 clk_edge d11 scode[10] scode_bar[10] rcode[10] b0 b1 d10 vdd vss dcdl_cell
X9 clk_edge d10 scode[9] scode_bar[9] rcode[9] b0 b1 d9 vdd vss dcdl_cell
X8 clk_edge d9 scode[8] scode_bar[8] rcode[8] b0 b1 d8 vdd vss dcdl_cell
X7 clk_edge d8 scode[7] scode_bar[7] rcode[7] b0 b1 d7 vdd vss dcdl_cell
X6 clk_edge d7 scode[6] scode_bar[6] rcode[6] b0 b1 d6 vdd vss dcdl_cell
X5 clk_edge d6 scode[5] scode_bar[5] rcode[5] b0 b1 d5 vdd vss dcdl_cell
X4 clk_edge d5 scode[4] scode_bar[4] rcode[4] b0 b1 d4 vdd vss dcdl_cell
X3 clk_edge d4 scode[3] scode_bar[3] rcode[3] b0 b1 d3 vdd vss dcdl_cell
X2 clk_edge d3 scode[2] scode_bar[2] rcode[2] b0 b1 d2 vdd vss dcdl_cell
X1 clk_edge d2 scode[1] scode_bar[1] rcode[1] b0 b1 d1 vdd vss dcdl_cell
X0 clk_edge d1 scode[0] scode_bar[0] rcode[0] b0 b1 dl_out vdd vss dcdl_cell
.ends dcdl
