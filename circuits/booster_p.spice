.subckt booster_p VDD VSS TAP MAIN ELEC EN IB

* ENABLE
XEIP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u  ; logic at minimum size
XEIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u

* BIAS
XBD IB IB VSS VSS sg13_hv_nmos w=3u l=4u  ; bias diode, 3 uA
XBT T IB VSS VSS sg13_hv_nmos w=2u l=4u  ; tail, 2 uA
XBL OUT IB VSS VSS sg13_hv_nmos w=5u l=4u  ; second stage load, 5 uA

* INPUT PAIR
XPA X TAP T VSS sg13_hv_nmos w=140u l=10u  ; 1400 um2 for 0.27 mV sigma across the pair
XPB D MAIN T VSS sg13_hv_nmos w=140u l=10u

* DEGENERATED MIRROR LOAD
* 0.25 V across each resistor makes the load current follow the resistors more than
* the devices. The drop is limited because the pair's drains must stay above its
* sources at ss_cold, and the wide devices keep their own gate drive low too.
XLA X D SA VDD sg13_hv_pmos w=40u l=10u
XLB D D SB VDD sg13_hv_pmos w=40u l=10u
XRA VDD SA VSS rppd w=1u l=960u  ; about 250 kOhm, 1 um wide for matching
XRB VDD SB VSS rppd w=1u l=960u

* SECOND STAGE
* Five times the load's current density and a fifth of its degeneration, so X
* rests at the level of D.
XS2 OUT X S2 VDD sg13_hv_pmos w=50u l=2.5u
XR2 VDD S2 VSS rppd w=0.5u l=96u  ; about 50 kOhm
* The zero resistor is above 1/gm of the degenerated second stage, so the Miller
* zero sits in the left half plane.
XRZ OUT CZ VSS rhigh w=0.5u l=50u  ; about 140 kOhm
XCC X CZ cap_cmim w=40.8u l=40.8u  ; 2.5 pF, loop crossover near 300 kHz at full scale

* MAIN CASCODE
XMC ELEC OUT MAIN VDD sg13_hv_pmos w=200u l=1u ng=20  ; Vdsat near 0.1 V at 93 uA
XOFF OUT EN VDD VDD sg13_hv_pmos w=4u l=0.4u  ; cuts the cascode while disabled
* X is parked high while disabled. The output then falls at once on enable and the
* compensation capacitor does not have to be slewed by the tail current.
XPARK X EN VDD VDD sg13_hv_pmos w=2u l=0.4u

.ends booster_p
