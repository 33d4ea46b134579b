cm: output common mode at rest and while carrying the 1.0 Vpp tone, and the detector's saturation margins over the tone

.param vdd=1.8 vicm=0.5 code=256 amplitude=62.5m
.include amplifier.inc

* the core from its schematic leaves, since the row is judged on the schematic and probes the detector's devices
.include ../build/sch/sda_ota.spice
.include ../build/sch/sda_cmfb.spice
.include ../build/sch/sda_feedback.spice
.include core_wires.inc
xota vdd 0 vinp vinn outp outn foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd 0 outp outn vref cmctl vbn vbnc shift shift sda_cmfb
xfeedback inp inn vinp vinn outp outn 0 sda_feedback
xwires 0 vinp vinn outp outn foldp foldn cmctl sda_core_wires

vsourcep sourcep 0 sin({vicm} {amplitude} 10k)
vsourcen sourcen 0 sin({vicm} {-amplitude} 10k)
rsourcep sourcep inp 200
rsourcen sourcen inn 200

.control
* no tone at the operating point
op
let static_error_mv = ((v(outp) + v(outn)) / 2 - v(vref)) * 1e3
print static_error_mv
set static_value = $&static_error_mv

save v(outp) v(outn) v(vref)
+ @m.xcmfb.xmsensep.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcmfb.xmsensep.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcmfb.xmsensen.msky130_fd_pr__nfet_01v8_lvt[vds] @m.xcmfb.xmsensen.msky130_fd_pr__nfet_01v8_lvt[vdsat]
+ @m.xcmfb.xmtailsp.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmtailsp.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmfb.xmtailsn.msky130_fd_pr__nfet_01v8[vds] @m.xcmfb.xmtailsn.msky130_fd_pr__nfet_01v8[vdsat]
+ @m.xcmfb.xmsum.msky130_fd_pr__pfet_01v8[vds] @m.xcmfb.xmsum.msky130_fd_pr__pfet_01v8[vdsat]
+ @m.xcmfb.xmmirror.msky130_fd_pr__pfet_01v8[vds] @m.xcmfb.xmmirror.msky130_fd_pr__pfet_01v8[vdsat]
tran 100n 300u
set wr_singlescale
set wr_vecnames
wrdata tone.txt v(outp) v(outn) v(vref)

* peak deviation over two whole periods
let error = abs((v(outp) + v(outn)) / 2 - v(vref))
meas tran vocm_peak max error from=100u to=300u
let vocm_error_mv = vocm_peak * 1e3
let tone_residue_mv = vocm_error_mv - abs($static_value)
print vocm_error_mv tone_residue_mv

* drain-source voltage less the model's saturation voltage, pfet in magnitudes
let sensep = @m.xcmfb.xmsensep.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.xmsensep.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let sensen = @m.xcmfb.xmsensen.msky130_fd_pr__nfet_01v8_lvt[vds] - @m.xcmfb.xmsensen.msky130_fd_pr__nfet_01v8_lvt[vdsat]
let tailp = @m.xcmfb.xmtailsp.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfb.xmtailsp.msky130_fd_pr__nfet_01v8[vdsat]
let tailn = @m.xcmfb.xmtailsn.msky130_fd_pr__nfet_01v8[vds] - @m.xcmfb.xmtailsn.msky130_fd_pr__nfet_01v8[vdsat]
let sum = abs(@m.xcmfb.xmsum.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmsum.msky130_fd_pr__pfet_01v8[vdsat])
let mirror = abs(@m.xcmfb.xmmirror.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xcmfb.xmmirror.msky130_fd_pr__pfet_01v8[vdsat])
meas tran sensep_margin min sensep from=100u to=300u
meas tran sensen_margin min sensen from=100u to=300u
meas tran tailp_margin min tailp from=100u to=300u
meas tran tailn_margin min tailn from=100u to=300u
meas tran sum_margin min sum from=100u to=300u
meas tran mirror_margin min mirror from=100u to=300u
let sense_margin_mv = min(sensep_margin, sensen_margin) * 1e3
let tail_margin_mv = min(tailp_margin, tailn_margin) * 1e3
let mirror_margin_mv = min(sum_margin, mirror_margin) * 1e3
print sense_margin_mv tail_margin_mv mirror_margin_mv
.endc
.end
