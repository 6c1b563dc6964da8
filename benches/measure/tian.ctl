* tian: loop gain t by Tian's method, left in the current plot for loop_margin
*
* The bench breaks its loop with one probe, placed as tb/loop_probe.sym (one net) or
* tb/loop_probe_pair.sym (two nets, driven in antiphase), and no other source may carry an
* AC value. A drive pin goes to the side that drives the net, a load pin to the side that the
* net drives. The symbols netlist these fixed names, and .csparam tian_nets tells them apart:
*   one net    Vprobe (load to drive), Iprobe (into drive), node probe_drive, tian_nets=1
*   two nets   Vprobe_p, Iprobe_p, probe_drive_p and Vprobe_n, Iprobe_n, probe_drive_n, tian_nets=2
* The sweep is dec 50 1 10g unless the bench sets tian_sweep, as in set tian_sweep = "dec 20 1k 1g".
*
* With 1 V and 1 A injected (for the pair, the differential voltage and half the difference of
* the currents), the double-injection loop gain (Tv Ti - 1)/(Tv + Ti + 2) reduces to
* t = -(vd + il)/(vd + 1 + il), vd being the drive side voltage in the voltage run and il the
* current into the load side in the current run.
if $?tian_sweep
else
  set tian_sweep = "dec 50 1 10g"
end

* voltage run
if tian_nets = 2
  alter @vprobe_p[acmag] = 0.5
  alter @vprobe_n[acmag] = -0.5
  alter @iprobe_p[acmag] = 0
  alter @iprobe_n[acmag] = 0
else
  alter @vprobe[acmag] = 1
  alter @iprobe[acmag] = 0
end
ac $tian_sweep
set tian_voltage_run = $curplot

* current run
if tian_nets = 2
  alter @vprobe_p[acmag] = 0
  alter @vprobe_n[acmag] = 0
  alter @iprobe_p[acmag] = 1
  alter @iprobe_n[acmag] = -1
else
  alter @vprobe[acmag] = 0
  alter @iprobe[acmag] = 1
end
ac $tian_sweep

if tian_nets = 2
  let tian_drive = {$tian_voltage_run}.v(probe_drive_p) - {$tian_voltage_run}.v(probe_drive_n)
  let tian_load_current = (i(vprobe_n) - i(vprobe_p))/2
else
  let tian_drive = {$tian_voltage_run}.v(probe_drive)
  let tian_load_current = -i(vprobe)
end
let t = -(tian_drive + tian_load_current)/(tian_drive + 1 + tian_load_current)
