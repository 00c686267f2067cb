* diff-pair test cells at 100 uA a side

* The drains sit 0.4 V under vdd, as under a load. At vcm 0.7 V the tail node
* stays at 0.27 V or above at ss_hot, so every pair device keeps its vds above
* its vdsat at the three corners.
.param itail=200u vcm=0.7 vdrain={vdd - 0.4}

Vss vss 0 0
Vcm cm 0 {vcm}
Vdrain drain 0 {vdrain}

* Each cell's input is its own trim plus the shared step, so one sweep of
* Vstep gives the slope of both cells around their present trims.
Vstep step 0 0

* SMALL CELL
Vtrim_small diff_small step 0
Egate_small_a ga_small cm diff_small 0 0.5
Egate_small_b gb_small cm diff_small 0 -0.5
Vsmall_a drain da_small 0
Vsmall_b drain db_small 0
Itail_small s_small vss {itail}
Xsmall ga_small gb_small da_small db_small s_small vss prim_diff_pair_small

* LARGE CELL
Vtrim_large diff_large step 0
Egate_large_a ga_large cm diff_large 0 0.5
Egate_large_b gb_large cm diff_large 0 -0.5
Vlarge_a drain da_large 0
Vlarge_b drain db_large 0
Itail_large s_large vss {itail}
Xlarge ga_large gb_large da_large db_large s_large vss prim_diff_pair_large

.nodeset v(s_small)=0.28 v(s_large)=0.36

.control
set num_threads=1
set numdgt=12

* BENCH TOLERANCES
* abstol is a hundred times the array bench's. The gate sources carry only
* leakage, and at abstol 1e-16 or below their branch currents do not converge.
option reltol=1e-7 abstol=1e-13 vntol=1e-10
op
let vcm = v(cm)
let vdrain = v(drain)
print vcm vdrain

* Two linear steps from zero input, then a sweep that reads the balance.
repeat 3
  dc vstep -1e-3 1e-3 1e-3
  let small_slope = (i(vsmall_a)[2] - i(vsmall_b)[2] - i(vsmall_a)[0] + i(vsmall_b)[0]) / 2e-3
  let large_slope = (i(vlarge_a)[2] - i(vlarge_b)[2] - i(vlarge_a)[0] + i(vlarge_b)[0]) / 2e-3
  let small_trim = v(diff_small)[1] - (i(vsmall_a)[1] - i(vsmall_b)[1]) / small_slope
  let large_trim = v(diff_large)[1] - (i(vlarge_a)[1] - i(vlarge_b)[1]) / large_slope
  alter vtrim_small dc = small_trim
  alter vtrim_large dc = large_trim
end
let small_da_ua = i(vsmall_a)[1] * 1e6
let small_db_ua = i(vsmall_b)[1] * 1e6
let small_s_v = v(s_small)[1]
let small_vid_mv = v(diff_small)[1] * 1e3
let small_residual_mv = (i(vsmall_a)[1] - i(vsmall_b)[1]) / small_slope * 1e3
let large_da_ua = i(vlarge_a)[1] * 1e6
let large_db_ua = i(vlarge_b)[1] * 1e6
let large_s_v = v(s_large)[1]
let large_vid_mv = v(diff_large)[1] * 1e3
let large_residual_mv = (i(vlarge_a)[1] - i(vlarge_b)[1]) / large_slope * 1e3
print small_da_ua small_db_ua small_s_v small_vid_mv small_residual_mv
print large_da_ua large_db_ua large_s_v large_vid_mv large_residual_mv

* A HUNDREDTH OF THEM
* The search starts again from the trims it reached above.
option reltol=1e-9 abstol=1e-15 vntol=1e-12
repeat 3
  dc vstep -1e-3 1e-3 1e-3
  let small_slope = (i(vsmall_a)[2] - i(vsmall_b)[2] - i(vsmall_a)[0] + i(vsmall_b)[0]) / 2e-3
  let large_slope = (i(vlarge_a)[2] - i(vlarge_b)[2] - i(vlarge_a)[0] + i(vlarge_b)[0]) / 2e-3
  let small_trim = v(diff_small)[1] - (i(vsmall_a)[1] - i(vsmall_b)[1]) / small_slope
  let large_trim = v(diff_large)[1] - (i(vlarge_a)[1] - i(vlarge_b)[1]) / large_slope
  alter vtrim_small dc = small_trim
  alter vtrim_large dc = large_trim
end
let small_da_ua_tight = i(vsmall_a)[1] * 1e6
let small_db_ua_tight = i(vsmall_b)[1] * 1e6
let small_s_v_tight = v(s_small)[1]
let small_vid_mv_tight = v(diff_small)[1] * 1e3
let small_residual_mv_tight = (i(vsmall_a)[1] - i(vsmall_b)[1]) / small_slope * 1e3
let large_da_ua_tight = i(vlarge_a)[1] * 1e6
let large_db_ua_tight = i(vlarge_b)[1] * 1e6
let large_s_v_tight = v(s_large)[1]
let large_vid_mv_tight = v(diff_large)[1] * 1e3
let large_residual_mv_tight = (i(vlarge_a)[1] - i(vlarge_b)[1]) / large_slope * 1e3
print small_da_ua_tight small_db_ua_tight small_s_v_tight small_vid_mv_tight small_residual_mv_tight
print large_da_ua_tight large_db_ua_tight large_s_v_tight large_vid_mv_tight large_residual_mv_tight
.endc

.end
