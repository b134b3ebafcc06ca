comparator offset and ramp delay, loaded by the latch
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ
.include circuits/bias.spice
.include circuits/comparator.spice
.include circuits/latch.spice
.param vdd=2.9
.temp 27
.param rout=8k slope=9.1k
.param tset=3u tramp=5u
.csparam tset_at={tset}
.csparam tramp_at={tramp}

* SUPPLY AND REFERENCES
* Each has a DC part for the offset sweep and a part that ramps up from 0, which
* alone drives the transient once the DC parts are set to zero. The transient then
* starts from a trivial operating point instead of one with the latch in it.
VDD_DC VDD VDD_RAMP {vdd}
VDD_RAMP VDD_RAMP 0 pwl(0 0 1u {vdd})
VREF_DC VREF_SRC VREF_RAMP {vdd/2}
VREF_RAMP VREF_RAMP 0 pwl(0 0 1u {vdd/2})
RREF VREF_SRC VREF 20
IREF_DC IREF_PIN 0 3u
IREF_RAMP IREF_PIN 0 pwl(0 0 1u 3u)
RIREF IREF_PIN 0 20meg
XBIAS VDD 0 IREF_PIN IDN IDP IBN IBP IINT ICMP IMON IRN IRP bias
* Unused bias outputs: sourced lines into VSS, sunk lines from VDD.
RDN IDN 0 200k
RDP IDP VDD 200k
RBN IBN VDD 200k
RBP IBP 0 200k
RINT IINT 0 200k
RMON IMON 0 200k
RRN IRN 0 200k
RRP IRP VDD 200k

* LATCH CONTROL
* RDY holds the latch reset through the sweep and the first microsecond of the
* transient, and anodic_set sets it before the ramp.
VRDY RDY_SRC 0 pwl(0 0 1u 0 1.002u {vdd})
RRDY RDY_SRC RDY 200
VSET SET_SRC 0 pwl(0 0 {tset} 0 {tset+2n} {vdd} {tset+1u} {vdd} {tset+1.002u} 0)
RSET SET_SRC ASET 200
VSTOP STOP_SRC 0 0
RSTOP STOP_SRC ASTOP 200

* OUT AND SUM
* SUM is held by the integrator, here 50 ohm to VREF. OUT reaches SUM through the
* integrator's output impedance near 1 MHz (about 8 kOhm). VSWEEP moves OUT for the
* offset sweep and is zero in the transient, where OUT starts 50 mV above SUM and
* falls through it at 9.1 mV/us.
RSUM SUM VREF 50
VRAMP RAMP_SRC VREF pwl(0 50m {tramp} 50m {tramp+70m/slope} -20m)
VSWEEP OUT_SRC RAMP_SRC 0
ROUT OUT_SRC OUT {rout}

* COMPARATOR AND LATCH
XCMP VDD 0 SUM OUT TRIP ICMP comparator
XLATCH VDD 0 ASET TRIP ASTOP RDY ANODIC_ON ANODIC_OFF latch

* WIRE LOADS
XWOUT OUT 0 cparasitic c=100f
XWSUM SUM 0 cparasitic c=150f
XWTRIP TRIP 0 cparasitic c=20f
XWAN ANODIC_ON 0 cparasitic c=120f

.option method=gear reltol=1e-4 klu
.include benches/mismatch_comparator_measure.inc
.end
