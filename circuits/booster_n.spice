.subckt booster_n VDD VSS TAP MAIN ELEC EN IB

* ENABLE
XEIP ENB EN VDD VDD sg13_hv_pmos w=2u l=0.45u  ; logic at minimum size
XEIN ENB EN VSS VSS sg13_hv_nmos w=1u l=0.45u

* BIAS
XBD IB IB VDD VDD sg13_hv_pmos w=6u l=4u  ; bias diode, 3 uA
XBT T IB VDD VDD sg13_hv_pmos w=4u l=4u  ; tail, 2 uA
XBL OUT IB VDD VDD sg13_hv_pmos w=10u l=4u  ; second stage load, 5 uA

* INPUT PAIR
* The wells sit at VDD, so the body effect raises the pair's gate drive and leaves
* its drains room above the degenerated load at ff_hot.
XPA X TAP T VDD sg13_hv_pmos w=100u l=10u  ; 1000 um2 for 0.2 mV sigma across the pair
XPB D MAIN T VDD sg13_hv_pmos w=100u l=10u

* DEGENERATED MIRROR LOAD
* 0.3 V across each resistor makes the load current follow the resistors, whose
* mismatch is far below that of the devices.
XLA X D SA VSS sg13_hv_nmos w=40u l=10u  ; wide, for a low gate level
XLB D D SB VSS sg13_hv_nmos w=40u l=10u
XRA SA VSS VSS rppd w=1u l=1152u  ; about 300 kOhm, 1 um wide for matching
XRB SB VSS VSS rppd w=1u l=1152u

* SECOND STAGE
* Five times the load's current density and a fifth of its degeneration, so X
* rests at the level of D.
XS2 OUT X S2 VSS sg13_hv_nmos w=60u l=3u
XR2 S2 VSS VSS rppd w=0.5u l=115u  ; about 60 kOhm
* The zero resistor is above 1/gm of the degenerated second stage, so the Miller
* zero sits in the left half plane.
XRZ OUT CZ VSS rhigh w=0.5u l=50u  ; about 140 kOhm
XCC CZ X cap_cmim w=40.8u l=40.8u  ; 2.5 pF, loop crossover near 300 kHz at full scale

* MAIN CASCODE
XMC ELEC OUT MAIN VSS sg13_hv_nmos w=100u l=1u ng=10  ; Vdsat near 0.1 V at 93 uA
XOFF OUT ENB VSS VSS sg13_hv_nmos w=2u l=0.45u  ; cuts the cascode while disabled
* X is parked low while disabled. The output then rises at once on enable and the
* compensation capacitor does not have to be slewed by the tail current.
XPARK X ENB VSS VSS sg13_hv_nmos w=1u l=0.45u

.ends booster_n
