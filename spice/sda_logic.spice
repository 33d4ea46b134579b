.subckt sda_logic vdd vss clk en cmp bias_en clk_cmp swap swapb
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 half done

* input bridges
abridge_in [%vd(clk vss) %vd(en vss) %vd(cmp vss)] [logic_clk logic_en logic_cmp] sda_logic_input
.model sda_logic_input adc_bridge in_low={vdd/2} in_high={vdd/2}

* controller
* the output list follows the port order of sda_cal_cosim: control[8:0], then therm[30:0].
* the verilator shim keeps one static table of past outputs, so a process may hold only one
* instance of this library, and reruns rely on the model starting with every output at 0.
acal [logic_clk logic_en logic_cmp]
+ [logic_bias_en logic_clk_cmp logic_swap logic_bin3 logic_bin2 logic_bin1 logic_bin0 logic_half logic_done
+ logic_therm30 logic_therm29 logic_therm28 logic_therm27 logic_therm26 logic_therm25 logic_therm24
+ logic_therm23 logic_therm22 logic_therm21 logic_therm20 logic_therm19 logic_therm18 logic_therm17
+ logic_therm16 logic_therm15 logic_therm14 logic_therm13 logic_therm12 logic_therm11 logic_therm10
+ logic_therm9 logic_therm8 logic_therm7 logic_therm6 logic_therm5 logic_therm4 logic_therm3
+ logic_therm2 logic_therm1 logic_therm0] sda_cal_model
.model sda_cal_model d_cosim simulation="$ROOT/build/cal/sda_cal_cosim.so"

* output bridges
* the bridge outputs are referred to ground, so vss must be the ground node
abridge_out
+ [logic_bias_en logic_clk_cmp logic_swap logic_bin3 logic_bin2 logic_bin1 logic_bin0 logic_half logic_done
+ logic_therm30 logic_therm29 logic_therm28 logic_therm27 logic_therm26 logic_therm25 logic_therm24
+ logic_therm23 logic_therm22 logic_therm21 logic_therm20 logic_therm19 logic_therm18 logic_therm17
+ logic_therm16 logic_therm15 logic_therm14 logic_therm13 logic_therm12 logic_therm11 logic_therm10
+ logic_therm9 logic_therm8 logic_therm7 logic_therm6 logic_therm5 logic_therm4 logic_therm3
+ logic_therm2 logic_therm1 logic_therm0]
+ [bridge_bias_en bridge_clk_cmp bridge_swap bridge_bin3 bridge_bin2 bridge_bin1 bridge_bin0 bridge_half bridge_done
+ bridge_therm30 bridge_therm29 bridge_therm28 bridge_therm27 bridge_therm26 bridge_therm25 bridge_therm24
+ bridge_therm23 bridge_therm22 bridge_therm21 bridge_therm20 bridge_therm19 bridge_therm18 bridge_therm17
+ bridge_therm16 bridge_therm15 bridge_therm14 bridge_therm13 bridge_therm12 bridge_therm11 bridge_therm10
+ bridge_therm9 bridge_therm8 bridge_therm7 bridge_therm6 bridge_therm5 bridge_therm4 bridge_therm3
+ bridge_therm2 bridge_therm1 bridge_therm0] sda_logic_output
.model sda_logic_output dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n

* output buffers
xbuffer_bias_en bridge_bias_en vss vss vdd vdd bias_en sky130_fd_sc_hd__buf_2
xbuffer_clk_cmp bridge_clk_cmp vss vss vdd vdd clk_cmp sky130_fd_sc_hd__buf_2
xbuffer_swap bridge_swap vss vss vdd vdd swap sky130_fd_sc_hd__buf_2
xinverter_swap bridge_swap vss vss vdd vdd swapb sky130_fd_sc_hd__inv_2
xbuffer_done bridge_done vss vss vdd vdd done sky130_fd_sc_hd__buf_2
xbuffer_bin3 bridge_bin3 vss vss vdd vdd bin3 sky130_fd_sc_hd__buf_1
xbuffer_bin2 bridge_bin2 vss vss vdd vdd bin2 sky130_fd_sc_hd__buf_1
xbuffer_bin1 bridge_bin1 vss vss vdd vdd bin1 sky130_fd_sc_hd__buf_1
xbuffer_bin0 bridge_bin0 vss vss vdd vdd bin0 sky130_fd_sc_hd__buf_1
xbuffer_half bridge_half vss vss vdd vdd half sky130_fd_sc_hd__buf_1
xbuffer_therm30 bridge_therm30 vss vss vdd vdd therm30 sky130_fd_sc_hd__buf_1
xbuffer_therm29 bridge_therm29 vss vss vdd vdd therm29 sky130_fd_sc_hd__buf_1
xbuffer_therm28 bridge_therm28 vss vss vdd vdd therm28 sky130_fd_sc_hd__buf_1
xbuffer_therm27 bridge_therm27 vss vss vdd vdd therm27 sky130_fd_sc_hd__buf_1
xbuffer_therm26 bridge_therm26 vss vss vdd vdd therm26 sky130_fd_sc_hd__buf_1
xbuffer_therm25 bridge_therm25 vss vss vdd vdd therm25 sky130_fd_sc_hd__buf_1
xbuffer_therm24 bridge_therm24 vss vss vdd vdd therm24 sky130_fd_sc_hd__buf_1
xbuffer_therm23 bridge_therm23 vss vss vdd vdd therm23 sky130_fd_sc_hd__buf_1
xbuffer_therm22 bridge_therm22 vss vss vdd vdd therm22 sky130_fd_sc_hd__buf_1
xbuffer_therm21 bridge_therm21 vss vss vdd vdd therm21 sky130_fd_sc_hd__buf_1
xbuffer_therm20 bridge_therm20 vss vss vdd vdd therm20 sky130_fd_sc_hd__buf_1
xbuffer_therm19 bridge_therm19 vss vss vdd vdd therm19 sky130_fd_sc_hd__buf_1
xbuffer_therm18 bridge_therm18 vss vss vdd vdd therm18 sky130_fd_sc_hd__buf_1
xbuffer_therm17 bridge_therm17 vss vss vdd vdd therm17 sky130_fd_sc_hd__buf_1
xbuffer_therm16 bridge_therm16 vss vss vdd vdd therm16 sky130_fd_sc_hd__buf_1
xbuffer_therm15 bridge_therm15 vss vss vdd vdd therm15 sky130_fd_sc_hd__buf_1
xbuffer_therm14 bridge_therm14 vss vss vdd vdd therm14 sky130_fd_sc_hd__buf_1
xbuffer_therm13 bridge_therm13 vss vss vdd vdd therm13 sky130_fd_sc_hd__buf_1
xbuffer_therm12 bridge_therm12 vss vss vdd vdd therm12 sky130_fd_sc_hd__buf_1
xbuffer_therm11 bridge_therm11 vss vss vdd vdd therm11 sky130_fd_sc_hd__buf_1
xbuffer_therm10 bridge_therm10 vss vss vdd vdd therm10 sky130_fd_sc_hd__buf_1
xbuffer_therm9 bridge_therm9 vss vss vdd vdd therm9 sky130_fd_sc_hd__buf_1
xbuffer_therm8 bridge_therm8 vss vss vdd vdd therm8 sky130_fd_sc_hd__buf_1
xbuffer_therm7 bridge_therm7 vss vss vdd vdd therm7 sky130_fd_sc_hd__buf_1
xbuffer_therm6 bridge_therm6 vss vss vdd vdd therm6 sky130_fd_sc_hd__buf_1
xbuffer_therm5 bridge_therm5 vss vss vdd vdd therm5 sky130_fd_sc_hd__buf_1
xbuffer_therm4 bridge_therm4 vss vss vdd vdd therm4 sky130_fd_sc_hd__buf_1
xbuffer_therm3 bridge_therm3 vss vss vdd vdd therm3 sky130_fd_sc_hd__buf_1
xbuffer_therm2 bridge_therm2 vss vss vdd vdd therm2 sky130_fd_sc_hd__buf_1
xbuffer_therm1 bridge_therm1 vss vss vdd vdd therm1 sky130_fd_sc_hd__buf_1
xbuffer_therm0 bridge_therm0 vss vss vdd vdd therm0 sky130_fd_sc_hd__buf_1
.ends
