* whole-circuit fixture: reference, clock through a kit buffer and the 2 pF ADC load; the deck gives the supply

vbench bench_vdd 0 {vdd}

* reference current from a cascoded source of about 50 MOhm
ireference vdd iref 5u
rreference vdd iref 50meg
vreference vref_source 0 0.8
rvref vref_source vref 1k

rsourcep sourcep inp 200
rsourcen sourcen inn 200
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 498n 1u)
xclockbuffer clock_source 0 0 bench_vdd bench_vdd clk sky130_fd_sc_hd__buf_2
xenablebuffer enable_source 0 0 bench_vdd bench_vdd en sky130_fd_sc_hd__buf_2
