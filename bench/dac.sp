sda_trim_dac monotonicity over all 512 codes, into the folding nodes of the core

.param vicm=0.5
.include ../spice/sda_core.spice

vsupply vdd 0 {vdd}
venable en 0 {vdd}

* reference current from a cascoded source of about 50 MOhm
ireference vdd iref 5u
rreference vdd iref 50meg
vreference vref_source 0 0.8
rvref vref_source vref 1k

* inputs shorted to the common mode
vcommon common 0 {vicm}
rsourcep common inp 200
rsourcen common inn 200

xbias vdd 0 iref en vbp vbpc vbnc vbn vbdac sda_bias
xcore vdd 0 inp inn outp outn outp outn vref foldp foldn vbp vbpc vbnc vbn sda_core
xadcp outp 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6
xadcn outn 0 sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* current sense between the dac and the folding nodes
vsense_p dac_p foldp 0
vsense_n dac_n foldn 0
* the dac's own sinks return half its current at each output, so its total is sensed in its supply
vsense_supply vdd dac_supply 0

* outputs and bias nets start near their operating points: without these hints every operating point falls back to gmin stepping, 5 to 20 times slower
.nodeset v(outp)=0.8 v(outn)=0.8 v(vbp)={vdd-1.25} v(vbpc)={vdd-1.43} v(vbnc)=1.07 v(vbn)=0.63 v(foldp)=0.35 v(foldn)=0.35

xdac dac_supply 0 dac_p dac_n vbdac
+ therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22 therm21
+ therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11
+ therm10 therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0
+ bin3 bin2 bin1 bin0 sda_trim_dac

* control bits, switched by alter
vtherm30 therm30 0 0
vtherm29 therm29 0 0
vtherm28 therm28 0 0
vtherm27 therm27 0 0
vtherm26 therm26 0 0
vtherm25 therm25 0 0
vtherm24 therm24 0 0
vtherm23 therm23 0 0
vtherm22 therm22 0 0
vtherm21 therm21 0 0
vtherm20 therm20 0 0
vtherm19 therm19 0 0
vtherm18 therm18 0 0
vtherm17 therm17 0 0
vtherm16 therm16 0 0
vtherm15 therm15 0 0
vtherm14 therm14 0 0
vtherm13 therm13 0 0
vtherm12 therm12 0 0
vtherm11 therm11 0 0
vtherm10 therm10 0 0
vtherm9 therm9 0 0
vtherm8 therm8 0 0
vtherm7 therm7 0 0
vtherm6 therm6 0 0
vtherm5 therm5 0 0
vtherm4 therm4 0 0
vtherm3 therm3 0 0
vtherm2 therm2 0 0
vtherm1 therm1 0 0
vtherm0 therm0 0 0
vbin3 bin3 0 0
vbin2 bin2 0 0
vbin1 bin1 0 0
vbin0 bin0 0 0

.control
let differential = vector(512)
let total = vector(512)
let fold_low = vector(512)
let fold_high = vector(512)
let high = @vsupply[dc]
let code = 0

* therm[k] is high for k below code/16, bin holds code mod 16
while code < 512
  let binary = code % 16
  let units = floor(code / 16)
  if code > 0
    if binary = 0
      let cell = units - 1
      alter vtherm$&cell dc = high
    end
  end
  alter vbin3 dc = high * floor(binary / 8)
  alter vbin2 dc = high * (floor(binary / 4) % 2)
  alter vbin1 dc = high * (floor(binary / 2) % 2)
  alter vbin0 dc = high * (binary % 2)

  op
  let value_p = i(vsense_p)
  let value_n = i(vsense_n)
  * the dac's own sinks take back half its current at each output, so the source total adds them
  let value_sinks = @m.xdac.xmsink_positive.msky130_fd_pr__nfet_01v8[id] + @m.xdac.xmsink_negative.msky130_fd_pr__nfet_01v8[id]
  let node_low = (v(foldp) + v(foldn) - abs(v(foldp) - v(foldn))) / 2
  let node_high = (v(foldp) + v(foldn) + abs(v(foldp) - v(foldn))) / 2
  set result = $curplot
  setplot const

  * each plot is destroyed once read, so no code can read an older operating point
  let differential[code] = {$result}.value_p - {$result}.value_n
  let total[code] = {$result}.value_p + {$result}.value_n + {$result}.value_sinks
  let fold_low[code] = {$result}.node_low
  let fold_high[code] = {$result}.node_high
  destroy $result
  let code = code + 1
end

let fold_min_v = vecmin(fold_low)
let fold_max_v = vecmax(fold_high)
print fold_min_v fold_max_v

echo "code differential total" > dac.txt
let code = 0
while code < 512
  let difference = differential[code]
  let summed = total[code]
  echo "$&code $&difference $&summed" >> dac.txt
  let code = code + 1
end
.endc

.end
