# SECDA

SECDA sizes analog blocks on IHP SG13G2 from a written specification. It builds gm/ID lookup tables from ngspice sweeps of the kit's `sg13_hv_nmos` and `sg13_hv_pmos`, runs each block's design procedure on them, records every design equation beside its result, writes the sizes into the block's xschem schematic with xschem's own `setprop`, and drives the Magic layout script of the block. It is a Tcl 8.6 package with a `secda` command (`bin/secda`).

The first block is `cmfb_amp`, the common-mode error amplifier of the pad buffer `padbuf`. The second is `gm_cell`, the pad buffer's transconductor, whose pair length, narrow gate area and tail width the pad buffer's search chooses among the candidates of `blocks/gm_cell/gm_cell.spec`, drawn, laid out and signed off on its own with `signoff run signoff/gm_cell.toml`. The pad buffer is sized by SECDA as a whole, drawn and run through its DC and loop benches on the schematic; its layout is not drawn yet.

## Commands

```
make          # device and noise tables, sizes, schematics, netlists and layouts
make test     # builds as make does, then runs the tests; the last line reads "N passed, N failed"
```

A block is retargeted by editing its `.spec` alone. SECDA refuses a key that the block's procedure never reads and a target that it does not size for, and when no candidate meets the targets it names the best one with its figures and writes every candidate to `build/secda/BLOCK/candidates.csv`. A failed sizing leaves no sizes, stamps, netlist, layout or sizing record of an earlier run behind. A retarget rewrites the block's schematics, bench decks and sizing record, and `make test` fails, naming them, until they are committed together with the `.spec`.

Other targets: `make tables-all` adds the ss, ff, sf and fs tables, `make noise-tables-all` the noise tables of those corners, `make check-prediction` compares SECDA's operating point of every block with ngspice on its schematic netlist, `make check-matching` checks the matched pairs and mirrors of each block's layout (`layout/checks/README.md`), `make benches` netlists the testbenches in `xschem/tb/` into the committed decks in `benches/`, and `make mc SAMPLES=N CORNER=C` runs the pad buffer's thd and ac benches on the schematic over N mismatch samples at corner C, as the thd_mismatch and gain_mismatch rows do at tt.

## Lookup

A lookup between grid points interpolates the logarithm of the drain current in cubic steps whose slopes are the table's own gm/id, gds/id and -gmb/id, so it holds in weak inversion and across the coarse VSB axis. L is not interpolated: a length off the L axis is refused. `doc/lookup.rst` describes the method and its error against direct ngspice operating points, which `tests/probe.test` measures in every `make test`.

## Noise tables

The gm/ID tables hold no noise, so `char/noise.tcl` writes a second set, `build/tables/DEVICE_CORNER_TEMP.noise`, for the input-referred noise of a transconductor. The table device is 5 um wide at VDS = 1.0 V and VSB = 0 (as magnitudes for the PMOS), on the L axis of the device tables and VGS from 0.3 to 2.5 V in 50 mV steps. At every point ngspice runs `.noise` on the drain current, sensed by a CCVS on the drain source, from 10 kHz to 10 MHz at 20 points a decade. The table keeps id and gm, the density at 10 kHz and at 10 MHz, and the integral over the band.

`::secda::noise::drain DEVICE CORNER TEMP L_UM ID_A W_UM` returns `integrated` (A^2) and `density` (A^2/Hz at 10 MHz) of a device of width W carrying ID, with `density_10k`, `gm` and `vgs` beside them. It finds the row pair that brackets ID/W, interpolates as a power law between the two rows and scales the result by W over the table width, which holds for the flicker part too at equal current density. L must be a value of the axis, and a current density off the table is an error rather than an extrapolation.

## Transconductor solver and study

`secda/pair.tcl` solves the buffer's transconductor, two unbalanced NMOS pairs with crossed outputs, from the tables at every locked corner: the differential current and gm over the signal range, the tail node at the signal peaks, the harmonic content of the loop error and the THD that follows from it with plain Miller compensation and with the feedforward capacitors, the static THD and gain error of the input and feedback cells under mismatch, and the input-referred noise. `make study` (after `make tables-all noise-tables-all`) runs every candidate of `blocks/gm_cell/study.tcl` and writes the generated tables of `doc/study/`; `doc/study/transconductor.rst` discusses them.

The candidates of `gm_cell` are every pair length with every gate area of the narrow device and every tail width of its `.spec` (`blocks/gm_cell/cell.tcl`). The pad buffer's search judges each on the cell's own rows at the buffer's tail current and with the buffer's rows, and `secda size gm_cell` then draws the one it chose, so `make` sizes `padbuf` before `gm_cell`. The sizing of `gm_cell` runs the solver at the pad buffer's seven corners, so `make` builds the tables of every corner, where `cmfb_amp` needs only the tt ones. Its three testbenches hold the drains at vdd - 0.9 V and the inputs at 1.65 V common mode, and bias the tails from a diode of their own size fed by `itail`:

| Bench | What it runs | Figures |
|---|---|---|
| `gm_cell_gm` | DC sweep of the differential input over +-1.2 V in 5 mV steps | `gm0_us`, `ripple_pct` (over +-1 V) |
| `gm_cell_noise` | `.noise` at zero input, the output current sensed by CCVS on the drain sources, 10 kHz to 10 MHz | `vin_rms_uv` |
| `gm_cell_twocell` | an input and a feedback cell closed by an ideal loop, swept in vin, then vout sampled at 64 points of a 1 V sine | `thd_pct`, `thd_db`, `gain_db`, `residual_uv` |

The deck's `.param itail` holds the tt current, which setsizes writes from the `itail` entry of the sizes. A corner's own current must come after it, as `signoff sim` appends a corner's params, because the last `.param` wins. The corners come from `signoff/gm_cell.corners.toml`, which `blocks/gm_cell/corners.tcl` generates from the sizes: the pad buffer's seven locked corners, each with the tail current that the cell's bias gives there. The rows are the cell's own, in `signoff/gm_cell.limits.toml`; no limits of the cell are locked. The two-cell deck prints an ngspice `Error:` line, which voids the run, when the loop leaves a residual above 10 uV or the input cell loses its gain. Its `m2_offset` parameter (0 by default) raises the threshold of M2 of the input cell through `delvto`, which is how `tests/gm_cell.test` plants the mismatch that it compares with the solver.

## Bench measurements

Measurements shared by the benches are written once, as ngspice control fragments in `benches/measure/NAME.ctl`. The project's `xschemrc` defines `measure NAME`, which returns a fragment's text, so a bench's code block splices it in at netlist time as `tcleval(... [measure ac_response] ...)` and the committed deck holds the whole measurement. xschem runs that value through `subst`, so the bench's own lines there write `\[` and `\$name` for a literal `[` or `$name`. A failed `tcleval` leaves a line reading `?`, and `benches/netlist.sh` refuses the netlist.

| Fragment | The bench provides | Prints |
|---|---|---|
| `ac_response` | an AC plot with the complex closed-loop gain `h` for 1 V of differential input | `gain_3mhz_db`, `bw_mhz` (first frequency 3 dB below the lowest-frequency value), `peak_db` (0 for a monotone response) |
| `tian` | one loop probe, and no other source with an AC value | nothing, it leaves the loop gain `t` in the current plot |
| `loop_margin` | the complex loop gain `t`, closed loop T/(1+T) | `pm_deg`, `ugf_mhz` |
| `bandpass_margin` | a band-pass loop gain `t`, small at both ends of the sweep, closed loop T/(1+T) | `pm_deg` (the lesser margin), `ugf_mhz` (falling crossing), `rise_mhz` (rising crossing), `fall_pm_deg` and `rise_pm_deg` |
| `settle` | a transient with the real vector `s` and, by `let`, `settle_target`, `settle_band` and `settle_from` (s) | `settle_us`, the last time outside the band less `settle_from`, and `settle_miss_mv`, the distance from the target at the last time point when that is outside the band (0 otherwise) |
| `overshoot` | `s`, `settle_target` and `settle_from` as for `settle` | `overshoot_mv`, the largest distance of `s` from `settle_target` after `settle_from` |
| `thd` | a transient with the real vector `s` and, by `let`, `thd_frequency` (Hz), `thd_cycles` (M) and `thd_points` (N) | `thd_db` and `thd_pct`, harmonics 2 to 9 against the fundamental over the last M periods |
| `noise` | the two plots of `noise v(voutp,voutn) Vdiff dec P 10k 10meg` | `vin_rms_uv`, the input-referred noise integrated over the sweep |
| `slope` | a dc sweep of a voltage source with the real vector `s` and, by `let`, `slope_span` (V) | `slope_min`, the least ds/dvin for vin within ±`slope_span`, and `slope_0`, ds/dvin at vin = 0 |

The loop is broken by `tb/loop_probe.sym` at one net (the common-mode loop) or by `tb/loop_probe_pair.sym` at two nets driven in antiphase (the differential loop), with the drive pins on the side that drives the net. The probe netlists ideal sources of fixed names, which the `tian` fragment alters for its two AC runs (the voltage run, then the current run), so a bench holds one probe at most. The sweep is `dec 50 1 10g` unless the bench sets the variable `tian_sweep`.

The `thd` fragment resamples `s` at N even steps over the last M periods, which end at the last time point, and takes the DFT of this rectangular window at bins M, 2M and on to 9M. M and N must be coprime, so that no two samples fall at the same phase, and N must exceed 18 M, so that the 9th harmonic stays below half the sampling rate. The `noise` fragment takes `inoise_total` from the current plot and the frequencies from the plot before it, so it follows the `noise` command with no analysis between. The `slope` fragment reads the sweep from ngspice's `v-sweep` vector and takes central differences of neighbouring points, so a step of about 10 mV keeps the solver's tolerance out of the figure. `overshoot` counts the approach to the target as well, so for a step the bench sets `settle_from` between the first crossing of the target and the first peak. Set at the step, it gives the step itself.

The `bandpass_margin` fragment is for a loop whose gain `t` has zeros at DC, such as a loop closed through coupling capacitors, so `|t|` rises through 1 and falls through 1 again. Its phase is unwrapped from the lowest frequency, where such a loop gain leads by up to 90 degrees with one zero at DC and up to 180 degrees with two. A loop gain with three or more zeros at DC is taken for a reversed one. The closed loop has a pole on the imaginary axis where `t` reaches -1. On the falling side `t` lags towards -180 degrees and the margin there is 180 degrees plus its phase, while on the rising side it leads towards +180 degrees and the margin is 180 degrees less its phase. `pm_deg` is the lesser of the two.

A run of `settle` that is still outside the band at its last time point reports `settle_us` as the time from `settle_from` to the end of the run, and `settle_miss_mv` as its distance from the target there. That `settle_us` is a lower bound. It fails a row only when the row's limit is shorter than the run after `settle_from`, so every bench that splices `settle` must run for longer than its row's limit after `settle_from`, which `tests/benches.test` checks for the committed decks.

A fragment that cannot measure prints an ngspice `Error:` line, which voids the run: `loop_margin` when `|t|` never falls through 1 or `t` is not positive at the lowest frequency, `ac_response` when `|h|` never falls 3 dB within the sweep, and `settle` and `overshoot` when the transient ends before `settle_from`. `settle` also prints one when `s` is not a finite number at every time point. `bandpass_margin` prints one when `|t|` is above 1 at the lowest frequency, never rises above 1 or never falls back below 1 within the sweep, crosses 1 more than twice, or does not lead at the lowest frequency (its phase there is outside 0 to 180 degrees, as for a reversed probe or a positive loop). `thd` prints one when the transient is shorter than M periods, when M and N share a factor, when N is 18 M or less and when `s` has nothing at the fundamental. `noise` prints one when its sweep does not run from 10 kHz to 10 MHz, and `slope` when its sweep does not reach ±`slope_span`. `tests/measure.test` runs each fragment on small networks in `tests/cases/` and compares it with the closed forms. A missing `t` or `s`, or a `t` of zeros, makes ngspice print its own `Error:` line.

## Pad buffer

`padbuf` is a differential difference amplifier. The input cell `XIN` and the feedback cell `XFB` (both `gm_cell`) meet at the first-stage nodes xp and xn, whose PMOS loads are partly fixed (ML1 to ML4, halves gated by xp and by xn) and partly steered by `cmfb_amp` (MS1, MS2), and PMOS drivers with NMOS sinks drive the outputs. Each output's sink is split. The fixed part (MK1, MK2) sits on the bias vbs, and the fast part (MF1, MF2, on a length of its own) sits on kf, which two rppd segments (RF1, RF2) feed from vbs and a cap_cmim from each output (CK1, CK2) drives. The two capacitors meet at one node, so only the output common mode reaches the fast sinks, and this fast common-mode path holds the outputs at twice the signal frequency, where the slow loop through `cmfb_amp` has little gain. Below the high-pass corner at kf the fast path makes each output look like a common-mode capacitance of 2 gm_f R_f C_f, so the switch MG5 holds kf at vbs while the start-up guard is on. Every device is in `xschem/padbuf_core.sch`, which brings the feedback-cell inputs (fbp, fbn), the common-mode amplifier input (cmin), the capacitors' node (fcap) and kf out as ports, so a loop bench can break any of the three loops. `xschem/padbuf.sch` is the core with fbp and fbn tied to the outputs, cmin to the sense node vcm and fcap to kf. `secda schematic padbuf` writes the sizes into the core schematic, as it does for any block that has an `xschem/BLOCK_core.sch`.

Every bench feeds 20 uA into ibias from vdd, holds vref and the input common mode at 1.65 V and loads each output with 5 pF.

| Bench | What it runs | Figures |
|---|---|---|
| `padbuf_op` | operating point, then a transient released from both outputs at 0 V | `idd_ma`, `vocm_err_mv` (the worse of the two), `vos_mv` |
| `padbuf_ac` | closed-loop differential AC, 1 kHz to 1 GHz | `gain_3mhz_db`, `bw_mhz`, `peak_db` |
| `padbuf_ac_rs` | the same through 5 kOhm in each input lead | `gain_3mhz_db`, `bw_mhz`, `peak_db` |
| `padbuf_startup` | vdd ramp of 1 us, with the inputs and vref arriving with it and 1 us after it | `settle_us` (the worse of the two) |
| `padbuf_loop` | loop gain of the differential loop, broken between the outputs and fbp, fbn by a probe pair | `pm_deg`, `ugf_mhz` |
| `padbuf_cmloop` | loop gain of the slow common-mode loop, broken between vcm and cmin by one probe, with the fast path closed | `pm_deg`, `ugf_mhz` |
| `padbuf_fastloop` | loop gain of the fast common-mode path, broken between fcap and kf by one probe, with the slow loop closed | `pm_deg` (the lesser of the two margins of the band-pass gain), its crossings |
| `padbuf_thd` | transient from the operating point with a 3 MHz sine of 1 V peak, in antiphase on vinp and vinn, and the THD of the last 7 of 13 cycles | `thd_db`, `thd_pct` |
| `padbuf_thd_rs` | the same through 5 kOhm in each input lead | `thd_db`, `thd_pct` |
| `padbuf_noise` | `.noise` of v(voutp,voutn) referred to the differential source Vdiff, 10 kHz to 10 MHz | `vin_rms_uv` |
| `padbuf_dc` | DC sweep of Vdiff over +-1.2 V in 5 mV steps | `slope_min` (over +-1 V), `slope_0` |
| `padbuf_line` | vdd falls by 300 mV in 1 ns, and the output common mode returns within 2 mV of its operating point | `settle_us`, `overshoot_mv` |
| `padbuf_load` | 100 uA drawn out of voutp from a 1 ns step, and voutp - voutn returns within 2 mV of its operating point | `settle_us`, `settle_miss_mv`, `vocm_load_mv` (the output common mode less vref at the end of the run), `vocm_dip_mv` (its dip after the step), `vocm_recover_us` (until it stays within 2 mV of its end level) |

The noise and dc benches take vinp and vinn from the 1.65 V common-mode source through two E sources of +0.5 and -0.5 times Vdiff, so that Vdiff alone sets the differential input. The thd benches settle for 6 cycles and sample the last 7 at 1024 points, 2.28 ns apart. A step of at most 0.25 ns and reltol of 1e-5 keep the figure of a linear network far below the limit, and `tests/padbuf.test` runs the deck's sources and control block on an RC network (below -170 dB) and on a cubic one (within 0.001 dB of its hand figure). One run takes about 13 s. The line bench steps vdd down from the corner's supply, or from 3.3 V at the 3.0 V corners, so that both levels stay within 3.0 to 3.6 V. The load bench draws its step from voutp alone, because a step on both outputs would reach the differential output only through mismatch. By symmetry a step on voutn gives the same figure at the nominal corners.

The second state is looked for with a transient rather than `.nodeset`, because `.nodeset` only seeds the first Newton step and can let the solver fall back to the usual state. `settle_us` counts from the end of the vdd ramp to the last time the output common mode is more than 20 mV from vref, and the deck prints an `Error:` line instead when it is still outside at the end of the run. The decks hold their own copies of `padbuf_core`, `gm_cell` and `cmfb_amp`. `signoff` drops only the copy of the cell that a deck instantiates, and ngspice ignores the other copies with a redefinition warning, because the netlist of the cell comes first. The two loop benches instantiate `padbuf_core`, since a closed `padbuf` leaves no loop to break, so `signoff/padbuf.toml` lists `padbuf_core` as a second cell and takes it from the `padbuf` netlist.

The design procedure is split along its parts. `blocks/padbuf/size.tcl` reads the inputs and runs the search, `operating_point.tcl` holds the DC solution of every branch, `loops.tcl` the stages and loop figures, `search.tcl` a candidate's design, figures, devices and rows, `short.tcl` the short bench runs on the best candidate of each of the three best cells and the pick on their figures, and `record.tcl` the sizing record. The common-mode model in `secda/loop.tcl` carries both loops. `common` is the slow loop with the fast path closed, `fast` the fast path broken at kf with the slow loop closed, and `band_margin` reads the margins at both crossings of its band-pass gain. The start-up estimate adds the slew of the slow loop through the 2 gm_f R_f C_f capacitance above the guard's trip level, and the common-mode range is the steered current against what the load step's common mode takes from each side plus 3 sigma of the fixed load current, at every corner. With `SECDA_TRACE` set in the environment, a failed sizing prints the Tcl error trace.

The short runs (*Pad buffer*, section Short runs on the best candidates) take the best candidate of each of the three best cells, set its sizes into the schematic's netlist, which `benches/netlist.sh` writes into `build/secda/padbuf/short` through `NETLIST_DIR`, and run every deck in a folder of its own there. Their figures are kept in `blocks/padbuf/short_runs.txt`, which `secda size padbuf` generates, one line a run under the SHA-256 of its deck and netlist, and a sizing runs only the decks whose hash is missing. A changed file must be committed with the sources, as `make test` says. `make short` drops it and runs every deck again. The runs take `JOBS` at once with one ngspice thread each, and each transient is stopped after the `time_points` of the `short` entry of `padbuf.spec`, which counts as a failed run.

The procedure takes the cells' transadmittance and gate admittance over frequency from an ngspice AC run of the sized `gm_cell` at each corner, because the pairs' long devices lag by tens of degrees near the loop's crossover and the tables hold no transcapacitances. For the common-mode loops it also drives both gates of that cell together, reads the gate-drain and gate capacitance of the drawn output sinks in a second AC run, and reads the sense string's capacitance to the substrate from an AC run of one rppd segment, because the tables come from single-finger devices and hold no passives. The dynamic THD adds the common-mode path to the cells' loop error (`blocks/padbuf/distortion.tcl`): the cells' 2f common-mode and gate currents from each pair's source node and from the tails' shared gate, which the source nodes' ripple lifts, the ripple that both common-mode loops leave on xp, xn and the outputs, and the third harmonic that the output stage, the loads and the feedback cell make of it, closed through the differential loop. The sizing writes the model's inputs at the chosen design to `build/secda/padbuf/distortion_point.tcl`, from which `tests/distortion.test` evaluates it without a search and holds it within 3 dB of the `thd` bench of the last sign-off run at tt, and its 2f ripple of xp, xn and the outputs within 2 dB of the `thd` deck, which it runs at tt on the schematic netlist. `tclsh blocks/padbuf/compare.tcl VALUES.csv RUN` writes `doc/sizing/padbuf_benches.rst` from the `values.csv` of a signoff run, SECDA's predictions of bandwidth, gain at 3 MHz, the three phase margins, supply current, THD, noise, the start-up time and the output common mode under load against the benches at tt, ss_cold and ss_hot. The THD row over mismatch runs at tt only, where the script compares the mean plus 3 sigma of the samples with SECDA's dynamic and 3 sigma static THD added in quadrature, and the table says so at the other corners. A row or corner missing from the run or from the sizing is an error. `signoff/padbuf.toml` sets `rshunt=1e12` for every run, because without it the DC solution failed at one ss_cold mismatch sample and reached others only through ngspice's transient fallback. The `op`, `dc`, `thd` and `ac` decks also give ngspice a start point with `.nodeset`, at the levels of the DC levels table of *Pad buffer* (SECDA at tt), with each level set by a PMOS written as vdd less its VSG. Without it, Newton's method fails from 0 V at every corner, and where gmin and source stepping also failed (some mismatch samples of `op`, `thd` and `ac`, and the `dc` sweep at ss_hot) the operating point came from ngspice's transient fallback, which is not a settled solution. With the seeds, `signoff run signoff/padbuf.toml --only spec` (2026-12-24, with the fast common-mode path and kf seeded at vbs) finds every operating point of the four benches by Newton's method alone, at the seven corners and in every mismatch sample. The one exception is the start of the `op` transient, with the outputs held at 0 V, which gmin stepping settles in 12 of its 210 samples. The `op` deck seeds the outputs but not the sense node `vcm`, because its transient starts from the outputs held at 0 V by `.ic`. A seed on a node that the netlist lacks is ignored with a warning, so the seeds must follow the net names inside `padbuf_core` when they change.

The bias source `Iref_src` takes its current from the deck's `.param iref`, which setsizes writes from the `iref` entry of the sizes, and `ireflate` in `padbuf_startup` reads the same parameter. The source is not named `iref`, because xschem sets the first instance of a name and the `.param` would keep its old value. setsizes refuses a bench in which two instances share the name of an entry.

## Tools

The build needs tclsh with tcllib, python3, ngspice, xschem, Magic, KLayout (its Python module in `$PYTHON_EXE`) and the IHP SG13G2 kit under `$PDK_ROOT`. `.ci/run` installs the Debian packages and checks that the other tools are there.

The project is signed off with `signoff`, the sign-off tool that it needs besides these. `signoff run signoff/cmfb_amp.toml`, `signoff run signoff/gm_cell.toml` and `signoff run signoff/padbuf.toml` judge the blocks on their extracted layouts at the seven locked corners. Only a run whose last line is `SIGNOFF PASS` is signed off. What is not met or not built yet stands in `signoff/pending`, which CI prints.

## Layout of the repository

| Path | Contents |
|---|---|
| `secda/`, `bin/secda` | the Tcl package and its command |
| `char/` | the characterisation deck writers, device tables and noise tables |
| `blocks/BLOCK/` | the block's `.spec`, design procedure and prediction-check harness |
| `xschem/` | block schematics and symbols, testbenches in `tb/` |
| `layout/` | Magic Tcl layout scripts, `lib/`, and `checks/` with the matching check and its descriptions |
| `benches/` | bench decks netlisted from `xschem/tb/`, with their generator, and the measurement fragments in `measure/` |
| `signoff/` | sign-off configurations, the locked limits copies and `pending` |
| `tests/` | tcltest files, `cases/`, `faults/` |
| `doc/` | design review table and the generated sizing records |
