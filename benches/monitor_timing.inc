* MONITOR BENCH TIMING
* Shared by the monitor bench and its measurement tests. edge_high and edge_low
* are replaced by the sweeps' trip points before the transient.
.param edge_high=12m edge_low=12m
.param near_high={edge_high+0.3m} near_low={-edge_low-0.3m}
.param far_high={edge_high+50m} far_low={-edge_low-50m}
.param t_swing=10u t_on1=50u t_far_low=70u t_rec_high=90u t_far_high=105u
.param t_rec_low=125u t_off1=140u t_on2=150u t_off2=170u t_stop=180u
.csparam t_swing_at={t_swing}
.csparam t_on1_at={t_on1}
.csparam t_far_low_at={t_far_low}
.csparam t_rec_high_at={t_rec_high}
.csparam t_far_high_at={t_far_high}
.csparam t_rec_low_at={t_rec_low}
.csparam t_off1_at={t_off1}
.csparam t_on2_at={t_on2}
.csparam t_off2_at={t_off2}
.csparam t_stop_at={t_stop}
