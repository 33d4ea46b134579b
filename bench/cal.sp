cal: one calibration, then the input offset with the code held at three input common modes, before and after drift

.param vdd=1.8 vicm=0.5
.include chip_schematic.inc
.include held_code.inc
vsupply vdd 0 {vdd}

* inputs shorted at the calibration's common mode; the held-code points set 0.4 and 0.6 V
vsourcep sourcep 0 pwl(0 {vicm} 1u {vicm})
vsourcen sourcen 0 pwl(0 {vicm} 1u {vicm})
venable enable_source 0 pwl(0 0 5.2u 0 5.205u {vdd})

.save v(outp) v(outn) v(done) v(sourcep) v(vdd)
* the held-code operating points start from these hints: without them one point at ss_1v62_m40
* fell back to a transient operating point 4.9 mV away from the transient's own figure
.nodeset v(xdut.vbp)={vdd-1.25} v(xdut.vbpc)={vdd-1.43} v(xdut.vbnc)=1.07 v(xdut.vbn)=0.63 v(xdut.foldp)=0.35 v(xdut.foldn)=0.35
* decisions within the solver's tolerance move the final code: reltol 1e-5 tightens the Newton and
* charge tolerances tenfold, and xtrtol keeps trtol at 7, which ngspice otherwise lowers to 1 for the
* whole circuit because of the co-simulated controller (settings compared in doc/solver.rst)
.options reltol=1e-5 klu
* the clock edges bound the step, so tmax only lets it grow past 100 ns between them
.tran 100n 233u 0 1u

.control
set xtrtol=7
let done_time = 1
run
meas tran done_time when v(done)=0.9 rise=1
let difference = v(outp) - v(outn)
meas tran untrimmed avg difference from=25u to=37u
meas tran middle avg difference from=224u to=232u

* operating points with the code held, undrifted and after 5 K and 0.1 V, within -40 to 95 C
* and 1.62 to 1.98 V, at the three common modes; the undrifted point at the calibration's own
* common mode must give back the transient's figure,
* and each point reports the temperature and supply that it ran at. The line echoed before each
* point lets meas.offset find a transient fallback of ngspice in the log.
* each analysis restarts the co-simulated controller, so en is held low and the calibrated code
* and bias_en are held at the buffer outputs through 1 ohm; vectors that outlive an analysis are
* kept in the const plot. held_code.inc sets held_bits, the names of the trim bits, and the
* weight of each in codes
set runplot = $curplot
meas tran vicm0 find v(sourcep) at=228u
set vicm0 = "$&vicm0"
setplot const
let t0 = $temp
let v0 = @vsupply[dc]
let code = 0
setplot $runplot
foreach bit $held_bits
  meas tran level find v(xdut.xperiphery.$bit) at=232u
  set level = "$&level"
  setplot const
  let high_$bit = $level gt v0 / 2
  let code = code + high_$bit * weight_$bit
  setplot $runplot
  alter rhold_$bit = 1
end
let found = const.code
echo "done untrimmed middle code" > cal.txt
echo "$&done_time $&untrimmed $&middle $&found" >> cal.txt
alter rhold_bias_en = 1
alter @venable[pwl] = [ 0 0 1u 0 ]
echo "dt dv cm temperature supply difference" > held.txt
foreach dt 0 -5 5
  foreach dv 0 -0.1 0.1
    let held_t = t0 + $dt
    let held_v = v0 + $dv
    let wanted = ((abs($dt) + abs($dv)) eq 0) or ((abs($dt) * abs($dv)) gt 0)
    if wanted and (held_t ge -40) and (held_t le 95) and (held_v gt 1.615) and (held_v lt 1.985)
      option temp = $&held_t
      alter vsupply dc = $&held_v
      alter vhold_bias_en dc = $&held_v
      foreach bit $held_bits
        let level = high_$bit * held_v
        alter vhold_$bit dc = $&level
      end
      foreach cm $vicm0 0.4 0.6
        alter @vsourcep[pwl] = [ 0 $cm 1u $cm ]
        alter @vsourcen[pwl] = [ 0 $cm 1u $cm ]
        echo "operating point $dt K $dv V $cm V"
        op
        let held = v(outp) - v(outn)
        let temperature = @rhold_bias_en[temp]
        let supply = v(vdd)
        echo "$dt $dv $cm $&temperature $&supply $&held" >> held.txt
      end
    end
  end
end
rusage time
.endc
.end
