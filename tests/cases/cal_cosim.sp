sda_logic co-simulation with a clocked comparator stand-in

.param vdd=1.8
.param target=255.6
.param offset=3.45
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/spice/sda_logic.spice

vsupply vdd 0 {vdd}
vclock clock_source 0 pulse(0 {vdd} 0.5u 2n 2n 0.498u 1u)
xclock clock_source 0 0 vdd vdd clk sky130_fd_sc_hd__buf_2
venable en 0 pwl(0 0 2.2u 0 2.202u {vdd})

xlogic vdd 0 clk en cmp bias_en clk_cmp swap swapb
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21 therm20
+ therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 half done sda_logic

* dac code in lsb, with the half step
bcode code 0 v = (v(therm30) + v(therm29) + v(therm28) + v(therm27) + v(therm26) + v(therm25)
+ + v(therm24) + v(therm23) + v(therm22) + v(therm21) + v(therm20) + v(therm19) + v(therm18)
+ + v(therm17) + v(therm16) + v(therm15) + v(therm14) + v(therm13) + v(therm12) + v(therm11)
+ + v(therm10) + v(therm9) + v(therm8) + v(therm7) + v(therm6) + v(therm5) + v(therm4)
+ + v(therm3) + v(therm2) + v(therm1) + v(therm0)) * 16 / {vdd}
+ + (8 * v(bin3) + 4 * v(bin2) + 2 * v(bin1) + v(bin0) + 0.5 * v(half)) / {vdd}

* comparator stand-in
* outp - outn rises with the code, the swap exchanges the inputs, and the offset stays
* with the comparator. the decision is taken at the rising edge of clk_cmp and appears
* 300 ns later, so it must be sampled at the next rising edge of clk.
bdifference difference 0 v = (1 - 2 * v(swap) / {vdd}) * (v(code) - {target}) + {offset}
bdecision decision 0 v = {vdd} * u(v(difference))
abridge_comparator [decision clk_cmp] [decision_logic clk_cmp_logic] comparator_input
.model comparator_input adc_bridge in_low={vdd/2} in_high={vdd/2}
alatch decision_logic clk_cmp_logic NULL NULL held_logic NULL comparator_latch
.model comparator_latch d_dff rise_delay=300n fall_delay=300n
abridge_held [held_logic] [held] comparator_output
.model comparator_output dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xcomparator_buffer held 0 0 vdd vdd cmp sky130_fd_sc_hd__buf_2

.control
save v(code) v(bias_en) v(done) v(clk_cmp)
compose expected values 20 256 490.5
let failures = 0
let index = 0
foreach target 20.3 255.6 490.5
  alterparam target = $target
  reset
  tran 100n 220u

  * a failed measure keeps the value that it had, so each starts from an impossible one
  let release_time = -1
  let done_time = -1
  let first_compare = -1
  let last_compare = -1
  let second_code = -1
  let reset_code = -1
  let final_code = -1
  meas tran reset_code find v(code) at=1.2u
  meas tran release_time when v(bias_en)=0.9 rise=1
  meas tran done_time when v(done)=0.9 rise=1
  meas tran first_compare when v(clk_cmp)=0.9 rise=1
  meas tran last_compare when v(clk_cmp)=0.9 rise=last
  let second_at = release_time + 212.5u
  meas tran second_code find v(code) at=$&second_at
  meas tran final_code find v(code) at=219.9u

  * the comparison operator is gt, since > would redirect the output
  let high = v(clk_cmp) gt 0.9
  let last = length(high) - 1
  let before = length(high) - 2
  let rising = (high[1,$&last] - high[0,$&before]) gt 0.5
  let compares = mean(rising) * length(rising)
  let cycles = (done_time - release_time) / 1u
  let first_cycle = (first_compare - release_time) / 1u
  let last_cycle = (last_compare - release_time) / 1u

  let wanted = expected[index]
  let wrong = abs(final_code - wanted) gt 0.01
  let wrong = wrong + (abs(cycles - 216) gt 0.01) + (abs(compares - 126) gt 0.01)
  let wrong = wrong + (abs(first_cycle - 35.5) gt 0.01) + (abs(last_cycle - 211.5) gt 0.01)
  let wrong = wrong + (abs(reset_code - 256) gt 4)
  let failures = failures + wrong
  let index = index + 1

  echo target = $target
  print reset_code second_code final_code wanted cycles first_cycle last_cycle compares wrong
end
echo cal_cosim_failures = $&failures
rusage time
.endc

.end
