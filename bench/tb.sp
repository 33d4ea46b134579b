tb: enable, an interrupted calibration, a full calibration, clock stop, then the 10 kHz tone

.param vdd=1.8 vicm=0.5
.param tone_amplitude=62.5m
.include chip_schematic.inc
vsupply vdd 0 {vdd}

* multiplexer: both inputs held until the tone starts at 300 us; their 2 mV difference stands in
* for an untrimmed offset, so a calibration that leaves the code where it started is seen
.param held_difference=2m
vsourcep sourcep 0 sin({vicm+held_difference/2} {tone_amplitude} 10k 300u)
vsourcen sourcen 0 sin({vicm-held_difference/2} {-tone_amplitude} 10k 300u)

* en falls during the first calibration and rises again
venable enable_source 0 pwl(0 0 5.2u 0 5.205u {vdd} 60u {vdd} 60.005u 0 70.2u 0 70.205u {vdd})

.save v(outp) v(outn) v(inp) v(inn) v(done) v(xdut.xperiphery.clk_cmp) v(xdut.xperiphery.bias_en) i(vsupply)
* the cal bench's converged settings: at the default reltol the solver, not the circuit, decided
* the calibration. xtrtol keeps trtol at 7, which ngspice otherwise lowers to 1 for the whole circuit
.options reltol=1e-5 klu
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
