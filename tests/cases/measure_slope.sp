transfer y = a x + c x^2 + b x^3 for the slope fragment
.param a=2 b=-0.3 c=0 span=1 low=-1.2 high=1.2 step=0.01
.csparam span={span} low={low} high={high} step={step}
* We write the powers as products, as ngspice's ^ and pow take the magnitude of a negative base.
Vdiff in 0 dc 0
B1 voutp 0 v={a*v(in) + c*v(in)*v(in) + b*v(in)*v(in)*v(in)}
Vn voutn 0 0
* tolerances well below the change of s in one step of the sweep
.options reltol=1e-9 vntol=1e-12
.control
set num_threads=1
dc Vdiff $&low $&high $&step
let s = v(voutp) - v(voutn)
let slope_span = span
echo SECDA-BEGIN
[measure slope]
echo SECDA-END
.endc
.end
