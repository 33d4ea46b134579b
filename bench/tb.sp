tb: enable, an interrupted calibration, a full calibration, clock stop, then the 10 kHz tone

.param vdd=1.8 vicm=0.5
.param tone_amplitude=62.5m
.include chip_schematic.inc
vsupply vdd 0 {vdd}

* multiplexer: both inputs held at vicm until the tone starts at 300 us
vsourcep sourcep 0 sin({vicm} {tone_amplitude} 10k 300u)
vsourcen sourcen 0 sin({vicm} {-tone_amplitude} 10k 300u)

* en falls during the first calibration and rises again
venable enable_source 0 pwl(0 0 5.2u 0 5.205u {vdd} 60u {vdd} 60.005u 0 70.2u 0 70.205u {vdd})

.save v(outp) v(outn) v(inp) v(inn) v(done) v(xdut.xperiphery.clk_cmp) v(xdut.xperiphery.bias_en) i(vsupply)
* the function's checks rest on no single decision, so the default reltol; the cal bench decides
* at reltol 1e-5. xtrtol keeps trtol at 7, which ngspice otherwise lowers to 1 for the whole circuit
.options klu
* the clock edges bound the step, so tmax only lets it grow past 100 ns between them
.tran 100n 410u 0 1u

.control
set xtrtol=7
set wr_singlescale
set wr_vecnames
run
let output = v(outp) - v(outn)
let input = v(inp) - v(inn)
let done = v(done)
let clock = v(xdut.xperiphery.clk_cmp)
let bias = v(xdut.xperiphery.bias_en)
let current = i(vsupply)
wrdata tb.txt output input done clock bias current
.endc
.end
