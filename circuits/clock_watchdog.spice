.subckt clock_watchdog VDD VSS BEAT BEATB PB INTRST ENIN ANOFF INSB RDY ENOUT ANON FLAG

* TIMERS
* Each capacitor charges from a 0.25 uA copy of the monitor's PMOS bias and is
* emptied while its input is high, so timer A trips on BEAT stuck low and timer
* B on BEAT stuck high. BEAT is CLK divided by 8 in the sequencer, so each timer
* charges for at most 4 us (about 0.65 V) between edges and trips about 8 us
* after the last one. Fed with CLK itself, the watchdog tripled the time points
* of every clock cycle in the channel runs.
XPA CA PB VDD VDD sg13_hv_pmos w=1u l=4u
XSA CA BEAT VSS VSS sg13_hv_nmos w=1u l=0.45u
XCA CA VSS cap_cmim w=31u l=31u                                ; 1.5 pF
XPB CB PB VDD VDD sg13_hv_pmos w=1u l=4u
XSB CB BEATB VSS VSS sg13_hv_nmos w=1u l=0.45u
XCB CB VSS cap_cmim w=31u l=31u

* THRESHOLD
* Long devices keep the crossing current small while a timer ramps slowly
* through the threshold.
XTAN NA CA VSS VSS sg13_hv_nmos w=0.5u l=2u
XTAP NA CA VDD VDD sg13_hv_pmos w=1u l=2u
XTBN NB CB VSS VSS sg13_hv_nmos w=0.5u l=2u
XTBP NB CB VDD VDD sg13_hv_pmos w=1u l=2u
XST STOP NA NB VDD VSS clock_watchdog_nand
XSTB STOPB STOP VDD VSS clock_watchdog_inv

* CATHODIC ENABLE
XEN ENB ENIN STOPB VDD VSS clock_watchdog_nand
XEO ENOUT ENB VDD VSS clock_watchdog_drv

* ANODIC ENABLE
* ANON = NOT(STOP + ANOFF * (INSB + RDYB)). The latch's QB arrives one stage
* after its core, so the trip still passes two stages to the enable, as it did
* from Q. INSB is low through a source pulse of the hold stage, which turns the
* enable on with the latch clear, and STOP still holds it off.
* ANOFF sits next to the output and the static INSB at the foot of the stack.
* XANA is a little wider and XANI five times wider than the single 4 um
* pull-down they replace, so the ANOFF-to-ANON fall is as fast as before.
* The level shifter of insert_p can pull INSB low for a moment while VDD ramps
* up, so RDYB keeps the foot on until the supply monitor is ready.
XRDB RDYB RDY VDD VSS clock_watchdog_inv
XANA ANON ANOFF AY VSS sg13_hv_nmos w=4.5u l=0.45u
XANI AY INSB VSS VSS sg13_hv_nmos w=20u l=0.45u
XANR AY RDYB VSS VSS sg13_hv_nmos w=1u l=0.45u
XANB ANON STOP VSS VSS sg13_hv_nmos w=2u l=0.45u
XAPA AX ANOFF VDD VDD sg13_hv_pmos w=16u l=0.4u
XAPR AZ RDYB VDD VDD sg13_hv_pmos w=4u l=0.4u
XAPI AX INSB AZ VDD sg13_hv_pmos w=4u l=0.4u
XAPB ANON STOP AX VDD sg13_hv_pmos w=16u l=0.4u

* STOP FLAG
* Reset-dominant NOR latch, held clear while the integrator reset is closed, so
* only a stop that the integrator's record went through is flagged.
XFL FLAG INTRST FLAGB VDD VSS clock_watchdog_nor
XFLB FLAGB STOP FLAG VDD VSS clock_watchdog_nor

* GATES
.subckt clock_watchdog_inv Y A VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
.ends clock_watchdog_inv

* 4x inverter for the enable line, about 200 fF
.subckt clock_watchdog_drv Y A VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=4u l=0.45u
.ends clock_watchdog_drv

.subckt clock_watchdog_nand Y A B VDD VSS
XMNA Y A X VSS sg13_hv_nmos w=1u l=0.45u
XMNB X B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPA Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
XMPB Y B VDD VDD sg13_hv_pmos w=1u l=0.45u
.ends clock_watchdog_nand

.subckt clock_watchdog_nor Y A B VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA X A VDD VDD sg13_hv_pmos w=2u l=0.45u
XMPB Y B X VDD sg13_hv_pmos w=2u l=0.45u
.ends clock_watchdog_nor

.ends clock_watchdog
