* BOOSTER LOOP MEASUREMENT
* Shared by the loop benches and their tests. The deck breaks the loop with
* VINJ in series with the booster's TAP input (BTAP to TAP), excites MAIN with
* IINJ, and carries code bits B1 to B4 on UPPER from VUPPER. The first run of
* each pair gives H = MAIN/BTAP = T_main/(1 + T_main), the second k = TAP/MAIN
* through the splitter, and the loop gain is T = T_main (1 - k). The worst
* phase margin at full scale and at code 1 is printed as pm_deg.
.control
let pm_worst = 1000
let case = 0
while case < 2

  * OPERATING POINT CHECK
  * A failed operating point falls back to an unsettled transient one, which
  * must not pass, and a code switch that did not move must not pass either.
  op
  if abs(v(tap) - v(main)) >= 1e-3
    echo "error: operating point not settled"
    quit 1
  end
  let upper_high = 0
  if v(upper) >= v(vdd)/2
    let upper_high = 1
  end
  if upper_high = case
    echo "error: UPPER not at the code of this case"
    quit 1
  end

  * FOLLOWER RESPONSE
  alter @vinj[acmag] = 1
  alter @iinj[acmag] = 0
  ac dec 20 10 100meg
  let h = v(main)/v(btap)
  set hplot = $curplot

  * SPLITTER RETURN
  alter @vinj[acmag] = 0
  alter @iinj[acmag] = 1
  ac dec 20 10 100meg
  let k = v(tap)/v(main)

  * PHASE MARGIN AT EVERY DOWNWARD 0 DB CROSSING
  let t = {$hplot}.h/(1-{$hplot}.h)*(1-k)
  let mag = db(t)
  let phase = 180/pi*cph(t)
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
    echo "error: no unity-gain crossing found"
    quit 1
  end

  * CODE 1 NEXT
  alter vupper dc = 0
  let case = case + 1
end
echo "pm_deg = $&pm_worst"
.endc
