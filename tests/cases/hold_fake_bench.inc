* BENCH AROUND A FAKE CHANNEL
* VREF at 1.65 V behind the electrode, rails at 3.3 V and 1.2 V.
.csparam tstart_run={tstart}
.csparam tstop_run={tstop}
xdut fake_channel
vsup vdd 0 3.3
vsupd vddd 0 1.2
vvret vret 0 1.65
.include benches/hold_measure.inc
