* SPLIT FIGURES
* Shared by the split benches and their tests. The tap current flows through
* vmtap and the electrode current through vmelec, both in the direction of the
* phase. The charge is taken from enable (t_enable) to 20 us after disable
* (t_disable), and the tap's share of it is compared with 1/132.
.control
save i(vmtap) i(vmelec)
tran 20n $&t_stop 0 100n
let t_end = t_disable + 20u
let t_last = time[length(time) - 1]
if t_last < t_end
  echo "error: the run ends before the charge window does"
end
meas tran q_tap integ i(vmtap) from=$&t_enable to=$&t_end
meas tran q_elec integ i(vmelec) from=$&t_enable to=$&t_end
let q_total = q_tap + q_elec
* A dead path or a reversed meter gives a share that looks plausible, so both
* charges must carry the sign of the total before the share is formed.
if t_last >= t_end and q_tap * q_total > 0 and q_elec * q_total > 0
  let share = q_tap / q_total
  let error = (share * 132 - 1) * 100
  let tap_nc = q_tap * 1e9
  let elec_nc = q_elec * 1e9
  echo "q_tap_nc = $&tap_nc"
  echo "q_elec_nc = $&elec_nc"
  echo "tap_error_pct = $&error"
else
  echo "error: tap and electrode charges differ in sign or vanish"
end
.endc
