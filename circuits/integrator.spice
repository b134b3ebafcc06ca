.subckt integrator VDD VSS VREF SUM OUT RST B0 B1 B2 B3 B4 IB

* BIAS
XMB IB IB VSS VSS sg13_hv_nmos w=2u l=4u m=3                   ; 1 uA units, L 4 um for mirror accuracy
XMT TAIL IB VSS VSS sg13_hv_nmos w=2u l=4u m=2                 ; 2 uA tail
XMS OUT IB VSS VSS sg13_hv_nmos w=1.96u l=4u m=10              ; 10 uA output sink, W trimmed for 15 uA in all

* INPUT STAGE
* The + input sits behind 1 kOhm so that the stability bench can drive it apart
* from VREF. With no gate current the resistor carries no DC.
XRV VREF VP VSS rppd w=1u l=4u
XM1 D1 SUM TAIL VSS sg13_hv_nmos w=10u l=1u                    ; weak inversion for gm
XM2 N1 VP TAIL VSS sg13_hv_nmos w=10u l=1u
XM3 D1 D1 VDD VDD sg13_hv_pmos w=4u l=2u                       ; L 2 um for gain
XM4 N1 D1 VDD VDD sg13_hv_pmos w=4u l=2u

* OUTPUT STAGE
XM6 OUT N1 VDD VDD sg13_hv_pmos w=4u l=2u m=10                 ; ten load units, 0.17 V Vdsat for swing
XRZ N1 NZ VSS rhigh w=0.5u l=8u                                ; about 24 kOhm, zero for the light integrate load
XCC NZ OUT cap_cmim w=45u l=45u                                ; 3 pF, about 1.3 MHz in integrate

* RESET COMPENSATION
* In reset at low codes the unselected caps (up to 75 pF) hang on OUT through
* the reset switch, so 18 pF more Miller capacitance is added while RST is high.
* Integrate keeps the wide loop that holds SUM within about 1 mV on the ramp.
XSC NX RSTB N1 VDD sg13_hv_pmos w=2u l=0.4u
XRZR NX NY VSS rhigh w=0.5u l=20u                              ; about 58 kOhm
* The 18 pF is drawn as four units of 55 um, since a single MIM may not exceed
* 5625 um2 (MIM.g).
XCCR_0 NY OUT cap_cmim w=55u l=55u
XCCR_1 NY OUT cap_cmim w=55u l=55u
XCCR_2 NY OUT cap_cmim w=55u l=55u
XCCR_3 NY OUT cap_cmim w=55u l=55u

* RESET SWITCH
XIRN RSTB RST VSS VSS sg13_hv_nmos w=2u l=0.45u
XIRP RSTB RST VDD VDD sg13_hv_pmos w=4u l=0.4u
XSN SUM RST OUT VSS sg13_hv_nmos w=20u l=0.45u                 ; 223 ohm with the PMOS at ss, 0 C, 2.9 V
XSP SUM RSTB OUT VDD sg13_hv_pmos w=40u l=0.4u                 ; width set to cancel the NMOS charge

* CAPACITOR ARRAY
* Top plates stay on SUM. Bottom plates go to OUT when the bit is set and to
* VREF when it is clear, so no switch junction touches SUM.
XI0 B0B B0 VDD VSS integrator_inverter
XO0N BP0 B0 OUT VSS sg13_hv_nmos w=1u l=0.45u m=1
XO0P BP0 B0B OUT VDD sg13_hv_pmos w=2u l=0.4u m=1
XR0N BP0 B0B VREF VSS sg13_hv_nmos w=1u l=0.45u m=1
XR0P BP0 B0 VREF VDD sg13_hv_pmos w=2u l=0.4u m=1
XC0_0 SUM BP0 cap_cmim w=40.77u l=40.77u

XI1 B1B B1 VDD VSS integrator_inverter
XO1N BP1 B1 OUT VSS sg13_hv_nmos w=1u l=0.45u m=2
XO1P BP1 B1B OUT VDD sg13_hv_pmos w=2u l=0.4u m=2
XR1N BP1 B1B VREF VSS sg13_hv_nmos w=1u l=0.45u m=2
XR1P BP1 B1 VREF VDD sg13_hv_pmos w=2u l=0.4u m=2
XC1_0 SUM BP1 cap_cmim w=40.77u l=40.77u
XC1_1 SUM BP1 cap_cmim w=40.77u l=40.77u

XI2 B2B B2 VDD VSS integrator_inverter
XO2N BP2 B2 OUT VSS sg13_hv_nmos w=1u l=0.45u m=4
XO2P BP2 B2B OUT VDD sg13_hv_pmos w=2u l=0.4u m=4
XR2N BP2 B2B VREF VSS sg13_hv_nmos w=1u l=0.45u m=4
XR2P BP2 B2 VREF VDD sg13_hv_pmos w=2u l=0.4u m=4
XC2_0 SUM BP2 cap_cmim w=40.77u l=40.77u
XC2_1 SUM BP2 cap_cmim w=40.77u l=40.77u
XC2_2 SUM BP2 cap_cmim w=40.77u l=40.77u
XC2_3 SUM BP2 cap_cmim w=40.77u l=40.77u

XI3 B3B B3 VDD VSS integrator_inverter
XO3N BP3 B3 OUT VSS sg13_hv_nmos w=1u l=0.45u m=8
XO3P BP3 B3B OUT VDD sg13_hv_pmos w=2u l=0.4u m=8
XR3N BP3 B3B VREF VSS sg13_hv_nmos w=1u l=0.45u m=8
XR3P BP3 B3 VREF VDD sg13_hv_pmos w=2u l=0.4u m=8
XC3_0 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_1 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_2 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_3 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_4 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_5 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_6 SUM BP3 cap_cmim w=40.77u l=40.77u
XC3_7 SUM BP3 cap_cmim w=40.77u l=40.77u

XI4 B4B B4 VDD VSS integrator_inverter
XO4N BP4 B4 OUT VSS sg13_hv_nmos w=1u l=0.45u m=16
XO4P BP4 B4B OUT VDD sg13_hv_pmos w=2u l=0.4u m=16
XR4N BP4 B4B VREF VSS sg13_hv_nmos w=1u l=0.45u m=16
XR4P BP4 B4 VREF VDD sg13_hv_pmos w=2u l=0.4u m=16
XC4_0 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_1 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_2 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_3 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_4 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_5 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_6 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_7 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_8 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_9 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_10 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_11 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_12 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_13 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_14 SUM BP4 cap_cmim w=40.77u l=40.77u
XC4_15 SUM BP4 cap_cmim w=40.77u l=40.77u

.subckt integrator_inverter Y A VDD VSS
XN Y A VSS VSS sg13_hv_nmos w=1u l=0.45u
XP Y A VDD VDD sg13_hv_pmos w=2u l=0.4u
.ends integrator_inverter

.ends integrator
