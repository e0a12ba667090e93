* boodle_core: BOODLE's IP, every analog block wired (architecture, "Block diagram" and
* "Blocks, ports and first-cut budgets"). The logic (boodle_ctrl, SystemVerilog) stays outside: the
* bench co-simulates it and drives scode, band, track, oe, oe_clr and retune, and reads clk_sar,
* restart and early. The spine stand-in and the 20 fF at clk_out are the bench's.
*
* Ports:
*   pad              the input clock after the package (the bench: ideal source, Rs, Cpad)
*   clk_out          OBUF's output, the spine's input
*   rstn             the sequencer's reset (TCTRL synchronises its release)
*   clk_sar restart early                  to the logic
*   scode[31..0] band1 band0 track oe oe_clr retune   from the logic
*   fb dl_out        the replica's output and the line's output, for the benches' measurements
*   vdd_ip vss_ip    the IP's supply (the bench measures the IP's power on it alone). Not named
*                    vdd: ngspice-45 reads a node beyond the 100th of an X line (the line's
*                    Xdcdl has 102) that matches a parameter name (the header's .param vdd) as
*                    that parameter, which leaves the line on a floating supply.
*
* Nets: ck (RX -> TCTRL), clk_edge (TCTRL -> line), sample_range, smp_en, rst_dff (TCTRL -> SMP),
* rst_dcdl (TCTRL -> LDRV), rcode31..0 and scode_bar31..0 (LDRV -> line), dl_out (line -> OBUF,
* replica), fb (replica -> SMP).
* Wire loads: every block carries the wire load of the nets it drives (project conventions, "Loads
* and spreads"), so this level adds none; the nets that enter from outside (pad, rstn and the
* logic's outputs) are loaded by the bench.
* The replica's trim is tied to 00, its reset value (no trim in any loop figure).
* The line's band inputs: b0 = band0 (weight 1), b1 = band1 (weight 2).
.subckt boodle_core pad clk_out rstn clk_sar restart early scode31 scode30 scode29 scode28
+ scode27 scode26 scode25 scode24 scode23 scode22 scode21 scode20 scode19
+ scode18 scode17 scode16 scode15 scode14 scode13 scode12 scode11 scode10
+ scode9 scode8 scode7 scode6 scode5 scode4 scode3 scode2 scode1 scode0
+ band1 band0 track oe oe_clr retune fb dl_out vdd_ip vss_ip
Xrx pad ck vdd_ip vss_ip rx
Xtctrl ck rstn retune track clk_edge sample_range smp_en rst_dcdl rst_dff clk_sar restart vdd_ip
+ vss_ip tctrl
Xsmp fb smp_en sample_range rst_dff early vdd_ip vss_ip smp
Xldrv scode31 scode30 scode29 scode28 scode27 scode26 scode25 scode24 scode23
+ scode22 scode21 scode20 scode19 scode18 scode17 scode16 scode15 scode14
+ scode13 scode12 scode11 scode10 scode9 scode8 scode7 scode6 scode5 scode4
+ scode3 scode2 scode1 scode0 rst_dcdl rcode31 rcode30 rcode29 rcode28 rcode27
+ rcode26 rcode25 rcode24 rcode23 rcode22 rcode21 rcode20 rcode19 rcode18
+ rcode17 rcode16 rcode15 rcode14 rcode13 rcode12 rcode11 rcode10 rcode9
+ rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0 scode_bar31
+ scode_bar30 scode_bar29 scode_bar28 scode_bar27 scode_bar26 scode_bar25
+ scode_bar24 scode_bar23 scode_bar22 scode_bar21 scode_bar20 scode_bar19
+ scode_bar18 scode_bar17 scode_bar16 scode_bar15 scode_bar14 scode_bar13
+ scode_bar12 scode_bar11 scode_bar10 scode_bar9 scode_bar8 scode_bar7 scode_bar6
+ scode_bar5 scode_bar4 scode_bar3 scode_bar2 scode_bar1 scode_bar0 vdd_ip vss_ip ldrv
Xdcdl clk_edge scode31 scode30 scode29 scode28 scode27 scode26 scode25 scode24
+ scode23 scode22 scode21 scode20 scode19 scode18 scode17 scode16 scode15
+ scode14 scode13 scode12 scode11 scode10 scode9 scode8 scode7 scode6 scode5
+ scode4 scode3 scode2 scode1 scode0 scode_bar31 scode_bar30 scode_bar29
+ scode_bar28 scode_bar27 scode_bar26 scode_bar25 scode_bar24 scode_bar23
+ scode_bar22 scode_bar21 scode_bar20 scode_bar19 scode_bar18 scode_bar17
+ scode_bar16 scode_bar15 scode_bar14 scode_bar13 scode_bar12 scode_bar11
+ scode_bar10 scode_bar9 scode_bar8 scode_bar7 scode_bar6 scode_bar5 scode_bar4
+ scode_bar3 scode_bar2 scode_bar1 scode_bar0 rcode31 rcode30 rcode29 rcode28
+ rcode27 rcode26 rcode25 rcode24 rcode23 rcode22 rcode21 rcode20 rcode19
+ rcode18 rcode17 rcode16 rcode15 rcode14 rcode13 rcode12 rcode11 rcode10
+ rcode9 rcode8 rcode7 rcode6 rcode5 rcode4 rcode3 rcode2 rcode1 rcode0
+ band0 band1 dl_out vdd_ip vss_ip dcdl
Xobuf dl_out oe oe_clr clk_out vdd_ip vss_ip obuf
Xreplica dl_out vss_ip vss_ip fb vdd_ip vss_ip replica
.ends boodle_core
