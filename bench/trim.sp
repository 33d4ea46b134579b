trim: input-referred trim span at both ends of the code, and the step

.param vdd=1.8 vicm=0.5 code=256
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core

vcommon common 0 {vicm}
rsourcep common inp 200
rsourcen common inn 200

.control
save v(outp) v(outn)
* meas.trim finds ngspice's transient fallback in the log by these lines
echo "operating point code 256"
op
let difference = v(outp) - v(outn)
set middle = $&difference
alterparam code=0
reset
echo "operating point code 0"
op
let difference = v(outp) - v(outn)
set bottom = $&difference
alterparam code=511
reset
echo "operating point code 511"
op
let difference = v(outp) - v(outn)
echo "bottom middle top" > trim.txt
echo "$bottom $middle $&difference" >> trim.txt
.endc
.end
