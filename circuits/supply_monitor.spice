.subckt supply_monitor VDD VSS VDDD IB RSTN CATH INTR RDY ENN INTRST PD

* REFERENCE
* IB and the mirror branches return through XRREF, so S is the reference for the VDDD comparator
* (about 0.85 V). rppd rather than rhigh, because the trip points follow its +-10 % corners.
* 12 units, one unit per 0.25 uA branch
XMND IB IB S VSS sg13_hv_nmos w=1u l=4u m=12
* about 250 kOhm
XRREF S VSS VSS rppd w=0.5u l=40u b=11
XMNT PD IB S VSS sg13_hv_nmos w=1u l=4u
XMPD PD PD VDD VDD sg13_hv_pmos w=1u l=4u                     ; PD also biases the clock watchdog's timers

* HYSTERESIS
* While VDDD is not valid, one more unit branch flows into XRREF and lifts S by about 65 mV.
XMNH H IB S VSS sg13_hv_nmos w=1u l=4u
XMPH H VALID VDD VDD sg13_hv_pmos w=1u l=0.45u

* VDDD COMPARATOR
* PMOS pair, because both inputs sit below 1.4 V. Bulks on the tail to keep the headroom.
XMPT TAIL PD VDD VDD sg13_hv_pmos w=1u l=4u
XMPA NA VDDD TAIL TAIL sg13_hv_pmos w=4u l=2u
XMPB NB S TAIL TAIL sg13_hv_pmos w=4u l=2u
XMNLA NA NA VSS VSS sg13_hv_nmos w=1u l=4u
XMNLB NB NA VSS VSS sg13_hv_nmos w=1u l=4u
XMN2 O2 NB VSS VSS sg13_hv_nmos w=1u l=1u
* L 8 um for about 0.12 uA in the second stage
XMP2 O2 PD VDD VDD sg13_hv_pmos w=1u l=8u
XIV1 VALID O2 VDD VSS supply_monitor_inv

* VDD POWER-ON
* C follows VDD less one Vsg, so VOK rises near VDD 1.8 V to 2.1 V. Below that VOK holds the
* "reset seen" latch clear while the logic already works. The capacitor delays VOK further on a
* fast VDD ramp.
XMPC C PD VDD VDD sg13_hv_pmos w=0.5u l=16u
* 0.6 pF
XCC C VSS cap_cmim w=20u l=20u
XIV2 CB C VDD VSS supply_monitor_inv
XIV3 VOK CB VDD VSS supply_monitor_inv

* RESET SEEN
* NOR latch, so that the clear (GOODN) wins over RSTN low.
XNA1 GOODN VALID VOK VDD VSS supply_monitor_nand
XIV4 GOOD GOODN VDD VSS supply_monitor_inv
XIV5 RSTNN RSTN VDD VSS supply_monitor_inv
XNO1 SEEN GOODN SEENN VDD VSS supply_monitor_nor
XNO2 SEENN RSTNN SEEN VDD VSS supply_monitor_nor

* OUTPUTS
XNA2 RDYN GOOD SEEN VDD VSS supply_monitor_nand
XIV6 RDY RDYN VDD VSS supply_monitor_drv
XNA3 ENNN CATH RDY VDD VSS supply_monitor_nand
XIV7 ENN ENNN VDD VSS supply_monitor_drv
XIV8 INTRN INTR VDD VSS supply_monitor_inv
XNA4 INTRSTB INTRN RDY VDD VSS supply_monitor_nand
XIV9 INTRSTN INTRSTB VDD VSS supply_monitor_inv
XIV10 INTRST INTRSTN VDD VSS supply_monitor_drv

* ESTIMATED WIRE LOADS
* The comparator and hysteresis nodes carry a few fF of wire and junction when
* drawn. Without them the hysteresis snap has no time constant, and with VDD up
* and VDDD ramping slowly the simulator's step collapsed at the trip.
XWNB NB VSS cparasitic c=5f
XWO2 O2 VSS cparasitic c=5f
XWVALID VALID VSS cparasitic c=5f
XWH H VSS cparasitic c=5f

* GATES
.subckt supply_monitor_inv Y A VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
.ends supply_monitor_inv

* 4x inverter for the enable and reset lines, about 200 fF each
.subckt supply_monitor_drv Y A VDD VSS
XMN Y A VSS VSS sg13_hv_nmos w=2u l=0.45u
XMP Y A VDD VDD sg13_hv_pmos w=4u l=0.45u
.ends supply_monitor_drv

.subckt supply_monitor_nand Y A B VDD VSS
XMNA Y A X VSS sg13_hv_nmos w=1u l=0.45u
XMNB X B VSS VSS sg13_hv_nmos w=1u l=0.45u
XMPA Y A VDD VDD sg13_hv_pmos w=1u l=0.45u
XMPB Y B VDD VDD sg13_hv_pmos w=1u l=0.45u
.ends supply_monitor_nand

.subckt supply_monitor_nor Y A B VDD VSS
XMNA Y A VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMNB Y B VSS VSS sg13_hv_nmos w=0.5u l=0.45u
XMPA X A VDD VDD sg13_hv_pmos w=2u l=0.45u
XMPB Y B X VDD sg13_hv_pmos w=2u l=0.45u
.ends supply_monitor_nor

.ends supply_monitor
