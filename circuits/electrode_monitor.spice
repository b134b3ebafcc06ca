.subckt electrode_monitor VDD VSS ELEC VREF PB EN ENB ABOVE BELOW

* NMOS BIAS
XPN0 PN0 PB VDD VDD sg13_hv_pmos w=1u l=4u
XPN1 PN1 PB VDD VDD sg13_hv_pmos w=1u l=4u
XSN0 NB ENB PN0 VDD sg13_hv_pmos w=1u l=0.45u
XSN1 NB ENB PN1 VDD sg13_hv_pmos w=1u l=0.45u
XMNB NB NB VSS VSS sg13_hv_nmos w=2u l=8u                      ; 0.5 uA, long for the sink's matching
XOFFNB NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u

* THRESHOLDS
* Two 0.25 uA units push 0.5 uA from VH into VREF, and the NMOS copy pulls the
* same from VREF out of VL, so the window is centred on VREF and its halves
* follow the rppd corners.
XPH0 PH0 PB VDD VDD sg13_hv_pmos w=1u l=4u
XPH1 PH1 PB VDD VDD sg13_hv_pmos w=1u l=4u
XSH0 VH ENB PH0 VDD sg13_hv_pmos w=1u l=0.45u
XSH1 VH ENB PH1 VDD sg13_hv_pmos w=1u l=0.45u
XRH VH VREF VSS rppd w=1u l=21.2u b=3                          ; 23 kOhm, 12 mV at the units' 0.52 uA
XRL VREF VL VSS rppd w=1u l=21.2u b=3
XMNL VL NB VSS VSS sg13_hv_nmos w=2u l=8u

* COMPARATORS
XCH VDD VSS ELEC VH PB EN ENB ABOVE electrode_monitor_comparator
XCL VDD VSS VL ELEC PB EN ENB BELOW electrode_monitor_comparator

* OUT high when INP is above INM, low while EN is low
.subckt electrode_monitor_comparator VDD VSS INP INM PB EN ENB OUT

* FIRST STAGE
* PMOS pair because the inputs sit at VDD/2. The bulks are on VDD because the tail floats while
* off: with bulks on the tail, an ELEC swing to 0.6 V dragged the well down and the next enable
* put 0.8 pC into ELEC. Diode loads keep the swing small, so the stage recovers from 50 mV at once.
XT1 T1S PB VDD VDD sg13_hv_pmos w=1u l=4u m=8                   ; 2 uA
XS1 T1 ENB T1S VDD sg13_hv_pmos w=2u l=0.45u
XM1 A1 INP T1 VDD sg13_hv_pmos w=10u l=2u m=10                   ; 200 um2 for 0.45 mV sigma(Vos)
XM2 A2 INM T1 VDD sg13_hv_pmos w=10u l=2u m=10
* Each load is two long devices in series, so its gm and its offset at the input stay small.
XL1A A1 A1 A1S VSS sg13_hv_nmos w=1u l=10u
XL1B A1S A1 VSS VSS sg13_hv_nmos w=1u l=10u
XL2A A2 A2 A2S VSS sg13_hv_nmos w=1u l=10u
XL2B A2S A2 VSS VSS sg13_hv_nmos w=1u l=10u

* SECOND STAGE
* B2 rises ahead of the mirror's gate for about 0.3 us after EN, so both outputs can pulse high
* then. The sequencer reads them only after MON_ON.
XT2 T2S PB VDD VDD sg13_hv_pmos w=1u l=4u m=2                   ; 0.5 uA
XS2 T2 ENB T2S VDD sg13_hv_pmos w=1u l=0.45u
XM3 B1 A2 T2 T2 sg13_hv_pmos w=10u l=4u
XM4 B2 A1 T2 T2 sg13_hv_pmos w=10u l=4u
XL3 B1 B1 VSS VSS sg13_hv_nmos w=2u l=10u
XL4 B2 B1 VSS VSS sg13_hv_nmos w=2u l=10u

* OUTPUT STAGE
* XN5 is small to keep B2 fast. It trips a little below the mirror's gate voltage, which the
* second stage's gain takes up.
XT3 T3S PB VDD VDD sg13_hv_pmos w=1u l=4u                       ; 0.25 uA
XS3 O ENB T3S VDD sg13_hv_pmos w=1u l=0.45u
XN5 O B2 VSS VSS sg13_hv_nmos w=1u l=2u
XNOA OUT O VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XNOB OUT ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XPOA X O VDD VDD sg13_hv_pmos w=2u l=0.45u
XPOB OUT ENB X VDD sg13_hv_pmos w=2u l=0.45u

* OFF STATE
* B2 low and O high, so the output stage's gates do not float while the tails are off.
XOFFB B2 ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XOFFO O EN VDD VDD sg13_hv_pmos w=0.5u l=0.45u

.ends electrode_monitor_comparator

.ends electrode_monitor
