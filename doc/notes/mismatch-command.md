# Mismatch command

The mismatch bench (`bash benches/mismatch.sh`) gives the untrimmed residual of one full-scale cycle for one mismatch sample. It does not simulate a whole cycle. It runs two short block decks with the sample's seed and gives their figures to the channel model (model/stim_channel.sv), which runs one cycle at code 31 for the residual and one at code 1 for the anodic width.

## Block runs

Both decks run in the same sample, so they see the same mismatch draw of every device.

- mismatch_paths.sp holds the bias, both DACs, both splitters at trim 16, both boosters and the integrator held in reset, so SUM sits at VREF. Each path drives its own R_S of 8 kOhm into VREF. The rails ramp up with both paths off, and the paths are enabled for 12 us at code 31 and for 24 us at code 1, each after 10 us of idle.
- mismatch_comparator.sp holds the bias, the comparator and the latch. A DC sweep of OUT - SUM gives the offset, and a transient with OUT falling through SUM at 9.1 mV/us behind 8 kOhm gives the delay to the latch output.

The paths deck reads each current in the last microsecond of each enable and checks that the split has settled over the last 4 us. The edge charges are what each current carries beyond its settled value, from the enable to the end of the read and in the 2 us after the enable falls.

| Figure | Meaning |
|---|---|
| tap_n_CODE, tap_p_CODE | settled tap current into or out of SUM |
| elec_n_CODE, elec_p_CODE | settled electrode current |
| offset_n_CODE, offset_p_CODE | V(TAP) - V(MAIN) of each booster |
| edge_tap_n_on_CODE and the like | charge beyond the settled current at the turn-on and turn-off edges |
| cap_CODE | feedback capacitance of the integrator's array at that code |
| comparator_offset | OUT - SUM where TRIP crosses half the rail, positive when it trips early |
| comparator_delay | from OUT - SUM passing that offset to ANODIC_ON falling through half the rail |

## Charge balance

The cathodic phase lasts T_c = 100 us. Its tap charge is the integrator's record, and the electrode loses the main-branch charge:

- q = I_tap,N T_c + E_tap,N,on + E_tap,N,off
- Q_c = I_el,N T_c + E_el,N,on + E_el,N,off

The anodic tap returns the record until OUT - SUM reaches the comparator offset V_os. The latch clears t_d later, and the anodic phase is cut at the 150 us timeout:

- t_trip = (q - C V_os - E_tap,P,on) / I_tap,P
- T_a = t_trip + t_d
- Q_a = I_el,P min(T_a, 150 us) + E_el,P,on + E_el,P,off

The residual is Q_a - Q_c, with the sign of the channel bench (C_H times the change of its voltage over the cycle), so it is positive when the anodic phase returns more than the cathodic phase took. C is the array capacitance at the code, and every current is positive as it flows in the cycle.

The command prints residual_nc at code 31 and code1_anodic_us, the anodic width T_a at code 1. With equal shares and no edges the residual reduces to the comparator terms, -(I_el/I_tap) C V_os + I_el,P t_d. The edge terms of the DAC_P turn-off after the latch are in E_el,P,off, taken from the enable's fall in the paths deck. The integrator's reset injection has no block run yet, so the model takes it as zero here. The channel bench's transistor run carries it, and the model agreement row shows what it leaves out.

## Own tests

- tests/model_test.py: equal shares give the comparator terms alone, a P share twice too high gives about -Q/2 at full scale, a swapped offset sign moves the residual the other way, an N share twice too high runs into the timeout, each edge term moves the residual by its known charge, and a missing, empty, garbled, repeated or non-finite input fails.
- tests/mismatch_measure.sh on stand-ins: the paths measurement on known currents, edge charges and capacitors, and on an unsettled split and a displaced SUM, which must fail. The comparator measurement on offsets of +2 mV and -2 mV with a 40 ns delay, and on a comparator that never trips or falls back inside the sweep, which must fail.
