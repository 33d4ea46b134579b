feedback_strings: resistance of each string of sda_feedback alone, with 0.1, 0.3 and 0.5 V across it

.include ../build/sch/sda_feedback.spice

* one copy a side, its OTA input driven and every other port held at 0 V by a source of its own
vacross drive 0 0.1
xn heldn_inp heldn_inn heldn_vinp drive heldn_voutp heldn_voutn heldn_vss sda_feedback
vheldn_inp heldn_inp 0 0
vheldn_inn heldn_inn 0 0
vheldn_vinp heldn_vinp 0 0
vheldn_voutp heldn_voutp 0 0
vheldn_voutn heldn_voutn 0 0
vheldn_vss heldn_vss 0 0
xp heldp_inp heldp_inn drive heldp_vinn heldp_voutp heldp_voutn heldp_vss sda_feedback
vheldp_inp heldp_inp 0 0
vheldp_inn heldp_inn 0 0
vheldp_vinn heldp_vinn 0 0
vheldp_voutp heldp_voutp 0 0
vheldp_voutn heldp_voutn 0 0
vheldp_vss heldp_vss 0 0

.control
foreach across 0.1 0.3 0.5
  alter vacross dc = $across
  op
  * vinn reaches inp through Rin, voutp through Rf and vss through Rg, and vinp the other three
  let rin_n = $across / i(vheldn_inp) / 1e3
  let rf_n = $across / i(vheldn_voutp) / 1e3
  let rg_n = $across / i(vheldn_vss) / 1e3
  let rin_p = $across / i(vheldp_inn) / 1e3
  let rf_p = $across / i(vheldp_voutn) / 1e3
  let rg_p = $across / i(vheldp_vss) / 1e3
  let stray = abs(i(vheldn_inn)) + abs(i(vheldn_vinp)) + abs(i(vheldn_voutn)) + abs(i(vheldp_inp)) + abs(i(vheldp_vinn)) + abs(i(vheldp_voutp))
  echo string rin_n across $across kohm $&rin_n
  echo string rf_n across $across kohm $&rf_n
  echo string rg_n across $across kohm $&rg_n
  echo string rin_p across $across kohm $&rin_p
  echo string rf_p across $across kohm $&rf_p
  echo string rg_p across $across kohm $&rg_p
  echo stray across $across amps $&stray
end
.endc
.end
