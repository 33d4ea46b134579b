cm_terms: output common mode moved by 1 mV of threshold on each large device of the common-mode loop and by 1 % of each of its resistors, no tone

.param vicm=0.5 code=256
.include amplifier.inc

* the core from its schematic leaves, as in the cm bench
.include ../build/sch/sda_ota.spice
.include ../build/sch/sda_cmfb.spice
.include ../build/sch/sda_feedback.spice
.include core_wires.inc
xota vdd 0 vinp vinn outp outn foldp foldn cmctl vbp vbpc vbnc vbn sda_ota
xcmfb vdd 0 outp outn vref cmctl vbn vbnc shift shift sda_cmfb
xfeedback inp inn vinp vinn outp outn 0 sda_feedback
xwires 0 vinp vinn outp outn foldp foldn cmctl sda_core_wires

* inputs shorted at vicm behind the bench mux
vsourcep sourcep 0 {vicm}
vsourcen sourcen 0 {vicm}
rsourcep sourcep inp 200
rsourcen sourcen inn 200

.control
op
let error = ((v(outp) + v(outn)) / 2 - v(vref)) * 1e3
echo static_error_mv = $&error
set nominal = $&error

* each device's delvto lowered by 1 mV and put back, which is 1 mV in series with its gate for either type
foreach device m.xcmfb.xmdiode.msky130_fd_pr__nfet_01v8 m.xcmfb.xmmirror.msky130_fd_pr__pfet_01v8 m.xcmfb.xmsum.msky130_fd_pr__pfet_01v8
+ m.xcmfb.xmtailsp.msky130_fd_pr__nfet_01v8 m.xcmfb.xmtailsn.msky130_fd_pr__nfet_01v8 m.xcmfb.xmsensep.msky130_fd_pr__nfet_01v8_lvt
+ m.xcmfb.xmsensen.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xmrefp.msky130_fd_pr__nfet_01v8_lvt m.xcmfb.xmrefn.msky130_fd_pr__nfet_01v8_lvt
+ m.xbias.xmpbranch.msky130_fd_pr__nfet_01v8 m.xbias.xmpdiode.msky130_fd_pr__pfet_01v8
+ m.xota.xmcmp.msky130_fd_pr__nfet_01v8 m.xota.xmcmn.msky130_fd_pr__nfet_01v8 m.xota.xmtail.msky130_fd_pr__pfet_01v8
+ m.xota.xmsinkp.msky130_fd_pr__nfet_01v8 m.xota.xmsinkn.msky130_fd_pr__nfet_01v8 m.xota.xmtopp.msky130_fd_pr__pfet_01v8
+ m.xota.xmtopn.msky130_fd_pr__pfet_01v8 m.xdac.xmsink_reference.msky130_fd_pr__pfet_01v8
+ m.xdac.xmsink_diode.msky130_fd_pr__nfet_01v8 m.xdac.xmsink_positive.msky130_fd_pr__nfet_01v8
+ m.xdac.xmsink_negative.msky130_fd_pr__nfet_01v8
  set delvto = "@{$device}[delvto]"
  set width_parameter = "@{$device}[w]"
  set length_parameter = "@{$device}[l]"
  set count_parameter = "@{$device}[m]"
  let base = $delvto
  let device_width = $width_parameter
  let device_length = $length_parameter
  let device_count = $count_parameter
  set base_value = $&base
  set width_value = $&device_width
  set length_value = $&device_length
  set count_value = $&device_count
  alter $delvto = $&base - 1m
  op
  let transfer = ((v(outp) + v(outn)) / 2 - v(vref)) * 1e3 - $nominal
  echo device $device transfer $&transfer width $width_value length $length_value count $count_value
  alter $delvto = $base_value
end

* each resistor's head and body raised by 1 % and put back
foreach resistor r.xcmfb.xrsum r.xcmfb.xrmirror r.xcmfb.xrdegp r.xcmfb.xrdegn r.xcmfb.xrloadp r.xcmfb.xrloadn
  set head = "@{$resistor}.rhead[resistance]"
  set body = "@{$resistor}.rbody[resistance]"
  let head_base = $head
  let body_base = $body
  set head_value = $&head_base
  set body_value = $&body_base
  alter $head = $&head_base * 1.01
  alter $body = $&body_base * 1.01
  op
  let transfer = ((v(outp) + v(outn)) / 2 - v(vref)) * 1e3 - $nominal
  echo resistor $resistor transfer $&transfer head $head_value body $body_value
  alter $head = $head_value
  alter $body = $body_value
end

* the last device put back gives the nominal point again
op
let error = ((v(outp) + v(outn)) / 2 - v(vref)) * 1e3
echo restored_error_mv = $&error
.endc
.end
