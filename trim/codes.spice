* trim codes by process_index (0 typical, 1 slow, 2 fast)
* mid-scale for every process, written by hand: the production trim has not run yet

.if (process_index == 1)
.param lim1_code=8 lim2_code=8 lim3_code=8 lim4_code=8 lim5_code=8 slope_code=16
.elseif (process_index == 2)
.param lim1_code=8 lim2_code=8 lim3_code=8 lim4_code=8 lim5_code=8 slope_code=16
.else
.param lim1_code=8 lim2_code=8 lim3_code=8 lim4_code=8 lim5_code=8 slope_code=16
.endif
