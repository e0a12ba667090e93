* ==================================================================================================
* spice/boodle_core.spice: BOODLE's IP, every analog block wired
* ==================================================================================================
* Supply named vdd_ip, not vdd: ngspice-45 reads a node past the 100th on an X line that matches a
* parameter name as that parameter, and the line's X line has 102 nodes.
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
* replica trim tied to 00
Xreplica dl_out vss_ip vss_ip fb vdd_ip vss_ip replica
.ends boodle_core
