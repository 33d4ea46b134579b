comp amplifier: noise of the extracted core at the lowpass output, and the trim step from the code ends

.param code=256 vicm=0.5
.include amplifier.inc
.include ../spice/sda_core.spice
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core
vcommon common 0 dc {vicm} ac 1
rsourcep common inp 200
rsourcen common inn 200

* the decisions' tolerances leave these operating points unconverged; the default solver,
* since klu breaks .noise
.options reltol=1e-4 abstol=1e-12 vntol=1e-6 chgtol=1e-14

.control
* amplifier noise at the lowpass output, on the comparator's frequencies
* The amplifier's density goes through the same window as the comparator's, so both are
* judged over one decision and one band.
echo "operating point code 256"
noise v(filteredp,filteredn) vcommon dec 20 1k 100g
setplot previous
set wr_singlescale
set wr_vecnames
let amplifier = onoise_spectrum^2
wrdata amplifier.txt amplifier

* trim step from the code ends
alterparam code=0
reset
echo "operating point code 0"
op
let bottom = v(outp) - v(outn)
set bottom = $&bottom
alterparam code=511
reset
echo "operating point code 511"
op
let lsb_uv = (v(outp) - v(outn) - $bottom) / 511 / 4 * 1e6
echo lsb_uv = $&lsb_uv
.endc
.end
