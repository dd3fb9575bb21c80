* BORET comp bench: the filter settling at vref from a discharged start, before the offset trim
.include setup.spice
.include core.sp

.ic v(vctrl)=0 v(vc1)=0

.control
run
let tend = time[length(time) - 1]
echo "tend = $&tend"
* in microvolts, since echo keeps six digits
let n = length(time) - 1
let end_vctrl_uv = 1e6 * v(vctrl)[n]
let end_vc1_uv = 1e6 * v(vc1)[n]
let end_dv_uv = 1e6 * (v(vctrl)[n] - v(vc1)[n])
let end_ref_uv = 1e6 * (v(vc1)[n] - v(vref)[n])
echo "end_vctrl_uv = $&end_vctrl_uv"
echo "end_vc1_uv = $&end_vc1_uv"
echo "end_dv_uv = $&end_dv_uv"
echo "end_ref_uv = $&end_ref_uv"
.endc
.end
