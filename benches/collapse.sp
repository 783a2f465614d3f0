* Charge amplifier start-up from the collapsed state
.include amp_fixture.spice

.param vdd=1.8
.csparam vdd={vdd}
.options num_threads=1

xamp vdd 0 inp inn outp outn vcm rst segon segcon t0 t1 t2 t3 vbna vbnb vbpa vbpb vcasp vcasn iprn iprp vbst prre rdo_amp

* Start with the outputs at ground and both segments' folding nodes at 0.08 V
* The nets are the layout's labels, which the flat extraction keeps as
* XOTAA_FOLDN and so on. The operating point is solved with these nodes held
* and they are released at time zero, so no uic is used.
.ic v(outp)=0 v(outn)=0
.ic v(xamp.xotaa_foldn)=0.08 v(xamp.xotaa_foldp)=0.08
.ic v(xamp.xotab_foldn)=0.08 v(xamp.xotab_foldp)=0.08

.control
save outp outn vcm inp inn xamp.xotaa_foldn xamp.xotaa_foldp xamp.xotab_foldn xamp.xotab_foldp xamp.cmc

* Declare the scalars of the operating point before the first analysis
* A vector made while an analysis plot is current is lost with that plot.
let rest_cm = 0
let rest_diff = 0

* Take the amplifier's own operating point, which the initial conditions leave alone
* Over mismatch the common mode at rest is already tens of mV from VCM, so the
* shift from it tells a sample that stays collapsed from one that has recovered.
op
let rest_cm = (v(outp) + v(outn)) / 2 - v(vcm)
let rest_diff = v(outp) - v(outn)
let rest_cm_mv = 1e3 * rest_cm
let rest_diff_mv = 1e3 * rest_diff
echo "rest_cm_mv = $&rest_cm_mv"
echo "rest_diff_mv = $&rest_diff_mv"

tran 0.1u 200u
rusage time
echo "collapse: transient done"

* Read the state at the first time point
let out_max = max(abs(v(outp)[0]), abs(v(outn)[0]))
let fold_max = max(max(v(xamp.xotaa_foldn)[0], v(xamp.xotaa_foldp)[0]), max(v(xamp.xotab_foldn)[0], v(xamp.xotab_foldp)[0]))
let fold_min = min(min(v(xamp.xotaa_foldn)[0], v(xamp.xotaa_foldp)[0]), min(v(xamp.xotab_foldn)[0], v(xamp.xotab_foldp)[0]))
let collapse_start_cm_mv = 1e3 * (v(outp)[0] + v(outn)[0]) / 2
let collapse_start_fold_mv = 1e3 * fold_max
let start_inp_v = v(inp)[0]
let start_inn_v = v(inn)[0]
let start_cmc_v = v(xamp.cmc)[0]
echo "collapse_start_cm_mv = $&collapse_start_cm_mv"
echo "collapse_start_fold_mv = $&collapse_start_fold_mv"
echo "collapse: at the start INP $&start_inp_v V, INN $&start_inn_v V, CMC $&start_cmc_v V"

* Find the last time the output common mode was more than 25 mV from its level at rest
let cm_err = (v(outp) + v(outn)) / 2 - v(vcm)
let away = abs(cm_err - rest_cm) gt 25m
let collapse_recover_us = 1e6 * vecmax(time * away)
echo "collapse_recover_us = $&collapse_recover_us"

* Average the errors over the last 10 us
let vd = v(outp) - v(outn)
meas tran end_cm_err_v avg cm_err from=190u to=200u
meas tran end_diff_v avg vd from=190u to=200u
let cm_err_mv = 1e3 * abs(end_cm_err_v)
let cm_shift_mv = 1e3 * abs(end_cm_err_v - rest_cm)

* Judge the recovery only from a start that really was collapsed
* ngspice ignores an initial condition on a net that the netlist lacks, with a
* warning alone, so a renamed label would start the run from the normal state.
if (out_max lt 0.05) & (fold_max lt 0.1) & (fold_min gt 0.06)
  echo "collapse_cm_err_mv = $&cm_err_mv"
  echo "collapse_cm_shift_mv = $&cm_shift_mv"
else
  echo "collapse: the run did not start collapsed (outputs up to $&out_max V, folding nodes $&fold_min to $&fold_max V), so no error is read"
end
.endc

.end
