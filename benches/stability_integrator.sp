integrator loop phase margin at codes 1 and 31, integrate and reset
.include circuits/integrator.spice
.include circuits/comparator.spice

* SUPPLIES AND BIAS
vsup vdd 0 {vdd}
vref vref 0 {vdd/2}
iint vdd iint 3u
icmp vdd icmp 3u

* CONTROLS
* Set per case by the control block below.
vrst rst 0 0
vb0 b0 0 0
vb1 b1 0 0
vb2 b2 0 0
vb3 b3 0 0
vb4 b4 0 0

* INTEGRATOR WITH ITS CHANNEL LOADS
xint vdd 0 vref sum out rst b0 b1 b2 b3 b4 iint integrator
xcmp vdd 0 sum out trip icmp comparator
xtap sum 0 cparasitic c=300f
ctrip trip 0 20f

* LOOP BREAK
* The OTA + input is driven through 1 GF. The OTA sees vp - sum, so the return
* at SUM over that difference is the loop gain at the - input. In integrate the
* 1 GH path from OUT to SUM sets the DC point, and voffset places OUT at VREF or
* 0.9 V above it. Both are open or shorted from 100 Hz up.
vtest test 0 dc 0 ac 1
cbreak test xint.vp 1
lhold out hold 1g
voffset hold sum 0

* rshunt puts 10 TOhm from every node to ground. The extraction leaves each
* resistor body as a net with no DC path, and without the shunt the operating
* point at code 1 falls back to a transient one and no margin is measured.
.option method=gear reltol=1e-4 rshunt=1e13
.control
let pmworst = 1000
let failed = 0
foreach case 1 2 3 4 5 6
  if $case = 1
    alter vb0 dc = $&vdd_v
  end
  if $case = 2
    alter voffset dc = 0.9
  end
  if $case = 3
    alter vrst dc = $&vdd_v
    alter voffset dc = 0
  end
  if $case = 4
    alter vrst dc = 0
    alter vb1 dc = $&vdd_v
    alter vb2 dc = $&vdd_v
    alter vb3 dc = $&vdd_v
    alter vb4 dc = $&vdd_v
  end
  if $case = 5
    alter voffset dc = 0.9
  end
  if $case = 6
    alter vrst dc = $&vdd_v
    alter voffset dc = 0
  end

  ac dec 40 10 100meg
  let loop = v(sum)/(v(xint.vp) - v(sum))
  let mag = abs(loop)
  let ph = 180/pi*cph(loop)

  * A failed meas keeps the value set here, which marks the case failed.
  let fu = 0
  let fl = 0
  let phu = 1000
  let phl = 1000
  meas ac fu when mag=1 fall=1
  meas ac fl when mag=1 fall=last
  meas ac phu find ph at=fu
  meas ac phl find ph at=fl
  if fu = 0 | fl = 0 | phu = 1000 | phl = 1000
    let const.failed = 1
  end

  * margin at the first and the last unity crossing
  let pm = 180 + phu
  if phl < phu
    let pm = 180 + phl
  end
  let fu_khz = fu/1e3
  echo "case $case unity $&fu_khz kHz margin $&pm deg"
  if pm < const.pmworst
    let const.pmworst = pm
  end
  destroy all
end

if failed = 0
  echo "pm_deg = $&pmworst"
else
  echo "loop gain could not be measured in every case"
end
.endc
.csparam vdd_v={vdd}
.end
