booster loop gain of both polarities at full scale and code 1
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include circuits/bias.spice
.include circuits/dac_n.spice
.include circuits/dac_p.spice
.include circuits/splitter_n.spice
.include circuits/splitter_p.spice
.include circuits/booster_n.spice
.include circuits/booster_p.spice
.include circuits/integrator.spice
.param vdd=3.3
.temp 27

* SUPPLY, CODE, TRIM 16
* B0 stays high and UPPER carries B1 to B4, so the code is 31 or 1.
VDD VDD 0 {vdd}
VEN EN 0 {vdd}
VLSB LSB 0 {vdd}
VUPPER UPPER 0 {vdd}
VTL TLOW 0 0
VTH THIGH 0 {vdd}

* BIAS
IREF IREF 0 3u
XBIAS VDD 0 IREF IDN IDP IBN IBP IINT ICMP IMON IRN IRP bias
RCMP ICMP 0 200k  ; comparator input
RMON IMON 0 200k  ; supply monitor input

* SUM AND ELECTRODE
* The integrator is held in reset, which gives SUM a DC path. The electrode sits at VREF through R_S.
VREF VREF 0 {vdd/2}
XINT VDD 0 VREF SUM OUT THIGH LSB UPPER UPPER UPPER UPPER IINT integrator
RSN ELECN VREF 8k
RSP ELECP VREF 8k

* SINK PATH
XDN VDD 0 COMN IDN EN LSB UPPER UPPER UPPER UPPER dac_n
XSN VDD 0 COMN TAPN MAINN SUM EN IRN TLOW TLOW TLOW TLOW THIGH splitter_n
XBN VDD 0 BTAPN MAINN ELECN EN IBN booster_n

* SOURCE PATH
XDP VDD 0 COMP IDP EN LSB UPPER UPPER UPPER UPPER dac_p
XSP VDD 0 COMP TAPP MAINP SUM EN IRP TLOW TLOW TLOW TLOW THIGH splitter_p
XBP VDD 0 BTAPP MAINP ELECP EN IBP booster_p

* LOOP INJECTION
* The booster output and the main cascode gate share an inner net, so the signal is injected in
* series with the booster's TAP input instead. In the first run MAIN follows that input through
* the booster's own follower loop, H = MAIN/TAP_in = T_main/(1+T_main). The second run excites MAIN
* with a current and reads k = TAP/MAIN through the splitter, with the booster input loading TAP
* as in the channel. The whole loop gain is T = T_main*(1-k), since the booster amplifies TAP - MAIN.
VINJN BTAPN TAPN DC 0 AC 1
IINJN 0 MAINN DC 0 AC 0
VINJP BTAPP TAPP DC 0 AC 1
IINJP 0 MAINP DC 0 AC 0

* CONVERGENCE
* Nodesets at the settled operating point of a transient run at ff, 70 C, 2.9 V, where the older
* set left the operating point unsettled (note "Booster stability bench at ff, 70 C, 2.9 V").
.nodeset v(COMN)=0.29 v(TAPN)=0.45 v(MAINN)=0.45 v(xbn.out)=1.24 v(xbn.x)=0.87 v(xbn.d)=0.86 v(xbn.t)=1.57
.nodeset v(COMP)={vdd-0.34} v(TAPP)={vdd-0.5} v(MAINP)={vdd-0.5} v(xbp.out)={vdd-1.42}
.nodeset v(xbp.x)={vdd-1.0} v(xbp.d)={vdd-1.0} v(xbp.t)={vdd-1.34} v(sum)={vdd/2} v(out)={vdd/2}
* The shunt keeps the off trim stacks solvable. It adds at most 40 pA, 2e-3 of the tap current at code 1.
.option method=gear reltol=1e-4 klu gshunt=1e-11

.control
let pm_worst = 1000
let case = 0
while case < 2

  * OPERATING POINT CHECK
  * A failed operating point falls back to an unsettled transient one, which must not pass.
  op
  set settled = 0
  let skew = max(abs(v(tapn)-v(mainn)), abs(v(tapp)-v(mainp)))
  if skew < 1e-3
    set settled = 1
  end
  if $settled = 0
    echo "operating point not settled"
    quit 1
  end

  * FOLLOWER RESPONSE
  alter @vinjn[acmag] = 1
  alter @vinjp[acmag] = 1
  alter @iinjn[acmag] = 0
  alter @iinjp[acmag] = 0
  ac dec 20 10 100meg
  let hn = v(mainn)/v(btapn)
  let hp = v(mainp)/v(btapp)
  set hplot = $curplot

  * SPLITTER RETURN
  alter @vinjn[acmag] = 0
  alter @vinjp[acmag] = 0
  alter @iinjn[acmag] = 1
  alter @iinjp[acmag] = 1
  ac dec 20 10 100meg
  let kn = v(tapn)/v(mainn)
  let kp = v(tapp)/v(mainp)

  * PHASE MARGIN AT EVERY DOWNWARD 0 DB CROSSING
  let tn = {$hplot}.hn/(1-{$hplot}.hn)*(1-kn)
  let tp = {$hplot}.hp/(1-{$hplot}.hp)*(1-kp)
  let side = 0
  while side < 2
    if side = 0
      let mag = db(tn)
      let phase = 180/pi*cph(tn)
    else
      let mag = db(tp)
      let phase = 180/pi*cph(tp)
    end
    let crossings = 0
    let i = 1
    while i < length(mag)
      if mag[i-1] >= 0
        if mag[i] < 0
          let frac = mag[i-1]/(mag[i-1]-mag[i])
          let pm = 180 + phase[i-1] + frac*(phase[i]-phase[i-1])
          let crossings = crossings + 1
          if pm < pm_worst
            let pm_worst = pm
          end
        end
      end
      let i = i + 1
    end
    if crossings = 0
      echo "no unity-gain crossing found"
      quit 1
    end
    let side = side + 1
  end

  * CODE 1 NEXT
  alter vupper dc = 0
  let case = case + 1
end
echo "booster_pm_deg = $&pm_worst"
.endc
.end
