# Planted faults

Every planted fault of the test suite: the mutation, the test that plants it, the value check
that catches it, and its control (the same check on the unmutated input, which must pass, so the
test can fail). Issue 7 asks that each fault be caught by a value outside its tolerance, not by
a simulator error, with ngspice exiting 0: in every row marked "ngspice 0" a measured value came
back, which the runner only returns when ngspice exited 0 and every `.measure` succeeded
(`runner.tcl` raises error 1001 otherwise), and the tests that can count runs assert that
ngspice ran.

Confirmed on 2026-12-16 by running each fault test and each control on a fresh cache
(`OMP_WAIT_POLICY=PASSIVE SCATHE_JOBS=2 taskset -c 4,5 tclsh tests/all.tcl -file FILES -match
NAMES`): fault-length-0/1, fault-unit-1, fault-sense-0/1, fault-ndev-0/1, ageing-fault-1,
ageing-vth-1, fit-inv-fault-1, fit-inv-1, qcrit-fault-ndev-1, qcrit-fault-polarity-1,
qcrit-fault-pc-1, qcrit-check-1, qcrit-sanity-1, qcrit-ageing-1, path-fault-1, path-sta-1,
tools-planted-1/2/3, tools-sta-1, tools-yosys-1, qcrit-nodes-4/5 and timing-error-1 all passed:
each fault was caught and each control passed. fit-qcrit-fault-ndev-1 and its control
fit-qcrit-heldout-1 were confirmed the same way on 2026-12-16 (`taskset -c 2,3`, fresh cache).
Values in the rows below were measured with the kit's card as shipped (before the card
translation of docs/CARD_TRANSLATION.md) unless a row says 2026-12-17; every fault was caught and
every control passed again in the landing check of 2026-12-17 on the translated cards
(reports/ci_2core.txt).

## The issue-7 list

| # | issue-7 fault | mutation (where) | test | check that catches it (value) | control (mutation reverted) |
|---|---|---|---|---|---|
| 1 | rise and fall swapped on an arc | `scathe::pathcalc::mutate {cell DFFHQNx1 timing_type setup_rising}`: calc_path reads the capture flop's setup rise_constraint as fall and back (they differ by more than 1% of the slack) | `path_spice.test` path-fault-1 | calc_path's slack against OpenSTA's on the unmutated Liberty: > 1% apart (bound 1%) | same test, first half: unmutated calc_path equals OpenSTA within 1% (0 failures); also path-sta-1 |
| 2 | a unit off by 1000 (capacitance) | load given to `measure_delay INVx1` as 0.00576 fF or 5.76 pF instead of 5.76 fF | `faults_core.test` fault-unit-1 | 0.00576 fF: below a load's plausible range (from 0.01 fF), refused with error 113 before any deck (no ngspice run); 5.76 pF (fF read as pF): INVx1 cell_fall at 20 ps against the shipped INVBUF table at 5.76 fF: relative error > 10% (bound 10%) | same test: the correct load is within 10% |
| 3 | a wrong timing sense | INVx1 A->Y measured as `positive_unate` instead of the registry's `negative_unate` (`scathe::comb::measure`) | `faults_timing.test` fault-sense-1 | cell_rise and cell_fall at 20 ps / 5.76 fF against the shipped INVBUF table: both > 10% off (the deck times the output edge from the wrong input edge, one gap later); 1 ngspice run, values returned | fault-sense-0: the registry sense passes both |
| 3b | ICG hold judged on GCLK only (latch state ignored) | the ICGx2 ENA hold_rising plan with its storage-node `probes` removed (`timing_table.test`) | `timing_table.test` timing-icg-state-1 | ENA hold rise at slew 5/5 against the shipped ICGx2 table: the GCLK-only search lands > 10 ps off (2026-12-17: -28.58 ps against -9.92 ps) | same test: with the latch probes (storage nodes within 10% VDD of their relaxed excursion) -13.18 ps, within 5 ps, confirmed by direct runs at x and x - resolution |
| 4 | one transistor's length doubled | `scathe::netlist::mutate {length_x2 M0}`: the prepared INVx1 netlist gets `l=4e-08` on the n-device N0 and a `* PLANTED FAULT` line | `faults_core.test` fault-length-1 | INVx1 cell_fall against the shipped table > 10% (cell_rise stays within) | fault-length-0: unmutated INVx1 passes |
| 5a | shift on n-devices instead of p: aged setup moves the wrong way | `scathe::age::set_age 0.041 dc n` (DELVTRAND on nmos) | `faults_timing.test` fault-ndev-1 | DFFHQNx1 setup_rising fall_constraint at 40/40 and 320/320 ps, aged vs fresh: smaller than fresh at both points (measured -1.09 -> -3.59 ps and -14.77 -> -40.25 ps), where NBTI must make it larger | fault-ndev-0: the p-device shift makes it larger at both points (-1.09 -> +1.56, -14.77 -> +7.73 ps); ci_sample.test ci-aged-1 checks the same direction on the whole 3x3 sample |
| 5b | shift on n-devices instead of p: Qcrit moves the wrong way | `char_qcrit ... -devices n` | `qcrit.test` qcrit-fault-ndev-1 | DFFHQNx1 SS held high (clock low): aged Qcrit is not below fresh (the p-ageing direction check fails) | qcrit-ageing-1: the p-device shift lowers it, SERR > 1 |
| 5c | shift on n-devices (fit) | fit trained with `set_age ... n` | `fit_comb.test` fit-inv-fault-1 | held-out INVx1 cell_rise against direct p-device runs: worst error > 5% (bound 5%) | fit-inv-1: the p-device fit is within 5% |
| 5d | shift on n-devices (device level) | `set_age -dvt 41mV -devices n` | `core_ageing.test` ageing-fault-1 | single-device Vth: nmos moves by 41 mV, pmos by < 0.1 mV (shows the fault is visible) | ageing-vth-1: p moves by 22/41/77 mV, n does not |
| 5e | shift on n-devices (fitted tables) | `fit_tables ... -devices n` (DFFHQNx1 clock arc, slew 20 ps, load 1.44 fF, 12 training points) | `fit_tables.test` fit-tables-fault-ndev-1 | the fitted tables at the held-out 60 mV, 0.665 V against direct p-device char_timing there: worst error > 5% (measured 7.79% on CLK->QN rise_transition; bound 5%). One training deck (pincap D {CLK 1}, 77 mV at 0.63 V) fails its operating point with `.option noopiter` and is rerun once without it as the deck declares (runner.tcl retry_deck); its value comes from that converged run | same test: the p-device fit of the same arcs, worst 0.44%; fit-tables-heldout-1: the p-device tables with setup within 5% / 0.25 ps at every value |
| 5f | shift on n-devices (per-entry Qcrit fit) | `fit_qcrit ... -devices n` (DFFHQNx1 SS stored 1 and stored 0, clock low, 12 training points, ceiling 10 fC) | `fit_qcrit.test` fit-qcrit-fault-ndev-1 | the fitted Qcrit against direct p-device searches at the held-out 30 mV / 0.735 V and 60 mV / 0.665 V: worst error > 5% on each entry (measured 10.08% on SS stored 1, 9.40% on SS stored 0, both at 60 mV / 0.665 V; bound 5%): the n-shift leaves SS stored 1 flat and lowers SS stored 0, the opposite of p-ageing; ngspice 0 | fit-qcrit-heldout-1: the p-device fit of the same entries, worst 0.34% (SS stored 1) and 0.22% (SS stored 0) |
| 6 | strike polarity reversed on a node held high | `scathe::qcrit::reverse_polarity 1` (charge added to the high node) | `qcrit.test` qcrit-fault-polarity-1 | DFFHQNx1 SS held high: no upset, or Qcrit outside the 0.1-10 fC sanity range | qcrit-sanity-1: correct polarity gives 0.1 fC < Qcrit < 10 fC |
| 7 | Qcrit written in pC as fC | `check_qcrit $r -scale 1e-3` (every value 1000x off) | `qcrit.test` qcrit-fault-pc-1 | direct ngspice runs at Qcrit +- 2 resolution steps: every entry fails | qcrit-check-1: every entry of the unscaled table is confirmed |

## Other planted faults of the suite

| mutation | test | what catches it | control |
|---|---|---|---|
| Liberty timing group names a template the header lacks (`cell_rise (no_such_template)`) | `liberty_tools.test` tools-planted-1 | OpenSTA reports a warning/error | tools-sta-1 (no problems on the unmutated file) |
| `timing_type : setup_risingg` | `liberty_tools.test` tools-planted-2 | OpenSTA reports a warning/error | tools-sta-1 |
| `direction : outptu` | `liberty_tools.test` tools-planted-3 | Yosys fails with a reported error; OpenSTA reports one | tools-yosys-1, tools-sta-1 |
| storage-node mapping swapped (MH probed at SH's extracted net) | `qcrit_nodes.test` qcrit-nodes-5 | operating-point check: node not within 5% of VDD of its level, error 1604 naming the deck | qcrit-nodes-4: every held state of the CI cells passes |
| card translation on the p-models only, the n-models as shipped (`scathe::card::only p`) | `core_card.test` card-fault-1 (card-fault-2: no translation at all) | nmos_rvt Vtsat and Vtlin against the ASAP7 paper (2026-12-17: 184.0 and 200.6 mV against 0.17 and 0.19 V), past the 5 mV bound, on value; the p-figures stay within | card-paper-1: the full translation puts all six figures within their bounds; card-gate-1 proves the gate just inside and just past each bound |
| constraint search expecting the opposite output level | `timing_table.test` timing-error-1 | error 2455 naming the relaxed deck (a failed check is an error, never a default value; this one is caught by a `.measure` failure by design) | the timing tests that solve the same plan |

The Liberty and node-mapping faults are structural: they are caught by the tools' own messages or
by the operating-point check rather than by a timing value, which is what they test.
