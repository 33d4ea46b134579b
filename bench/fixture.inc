* whole-circuit fixture: reference, clock and enable sources, the 2 pF ADC load; the deck gives the supply

* reference current from a cascoded source of about 50 MOhm
ireference vdd iref 5u
rreference vdd iref 50meg
vreference vref_source 0 0.8
rvref vref_source vref 1k

rsourcep sourcep inp 200
rsourcen sourcen inn 200
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* clock and enable from 100 ohm with the sdc's 1 ns transitions (1.25 ns ramps), each into the
* routed controller's input pin: wire and pin capacitance of the extracted clk net (two
* clkbuf_16) and en net (one clkdlybuf4s15_1)
vclock clock_source 0 pulse(0 {vdd} 0.5u 1.25n 1.25n 498.75n 1u)
rclock clock_source clk 100
cclock clk 0 23.7f
renable enable_source en 100
cenable en 0 5.4f
