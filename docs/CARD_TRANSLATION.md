# Reading the kit's BSIM-CMG 107 cards in the 111.0.0 model (`card_compat 107`)

The ASAP7 cards (`$PDK_ROOT/asap7/models/ngspice/7nm_{TT,FF,SS}.pm`) say `version = 107`; the
shipped Liberty was made from them with HSPICE level 72 (BSIM-CMG 107). The only model on this
machine is the OSDI build of BSIM-CMG 111.0.0 (`$PDK_ROOT/asap7/models/osdi/bsimcmg.osdi`, source
`$PDK_ROOT/asap7/bsimcmg/`). ngspice drops `version`, `coremod`, `capmod` and `nseg` of the cards
as unrecognized and runs them in the 111 equations. `set_corner -card_compat 107` (the default)
includes a generated copy of the card in which the 111 equations see the fin widths 107 used;
`-card_compat none` includes the kit's card as shipped. Code: `lib/scathe/card.tcl`.

## What changed between 107 and 111 (widths)
Line numbers are of `$PDK_ROOT/asap7/bsimcmg/bsimcmg_body.include` (111.0.0).

- Lines 92-140: since the unified FinFET core (109/110), each `GEOMOD` sets three quantities,
  `Weff_UFCM`, `Cins`, `Ach`. For the kit's cards (`geomod = 1`, triple gate, no `TFIN_TOP`/
  `TFIN_BASE`), lines 107-110: `Weff_UFCM = 2*HFIN + TFIN`, `Cins = Weff_UFCM*EPSROX*EPS0/EOT`,
  `Ach = HFIN*TFIN`. `GEOMOD = 4` (lines 136-140) takes them from the card as `W_UFCM`,
  `CINS_UFCM`, `ACH_UFCM` (`bsimcmg_parameters.include` lines 1331-1333).
- The fin thickness the equations use is `2*Ach/Weff_UFCM`: the QM threshold term (lines 672-683:
  `T0 = HBAR*pi/(2*Ach/Weff_UFCM)`, `E0 = T0^2/(2 mx)`, `T2` with `kT/(2*Ach/Weff_UFCM)`,
  `dvch_qm = QMFACTOR*(E0/q + T2)`) and the charge-centroid thickness (lines 412-413). 107 used
  `TFIN` in both places (its `Tcen0` for `GEOMOD 1` is `min(TFIN, HFIN)*MTcen`).
- `Ach` and `Cins` also set `rc = 2*Cins/(Weff_UFCM^2*epssub/Ach)` (line 142), `Qdep_ov_Cins`
  (143), the scaling length `scl` (593), `qbs` (631), `vth_fixed_factor_SI` (1004) and `qb` (1346).

For TT (TFIN 6.5 nm, HFIN 32 nm): `2*Ach/Weff_UFCM = 2*208/70.5 = 5.90 nm` instead of 6.5 nm. The
n-cards set `qmfactor = 2.5`, the p-cards 0, so the n-threshold moves most: +14.0 mV Vtsat on
`nmos_rvt`, against +6.2 mV on `pmos_rvt` through the other `Ach` terms (reports/devices_R_TT.md).

## The translation (derived, nothing fitted)
For every `.model` of the card, from that model's own `TFIN`, `HFIN`, `EOT`, `EPSROX` and `GEOMOD`:

| card parameter | value | why |
|---|---|---|
| `geomod` | 4 | the unified geometry, whose three quantities the card gives |
| `w_ufcm` | `2*HFIN + TFIN` (GEOMOD 1; `2*HFIN` for 0, `2*HFIN + 2*TFIN` for 2) | `Weff_UFCM` exactly as the model's own GEOMOD gives it, so `cox`, `Weff0`, `WeffCV0` and the series-resistance width factor are unchanged |
| `ach_ufcm` | `TFIN * w_ufcm / 2` | so `2*Ach/Weff_UFCM = TFIN`, the width 107 used |
| `cins_ufcm` | `w_ufcm * EPSROX * EPS0 / EOT`, `EPS0 = 8.8542e-12` (`bsimcmg_macros.include` line 51) | `Cins` exactly as the model's own GEOMOD gives it |

With these, `rc = cox*TFIN/epssub` as in 107's double-gate forms. A model with a trapezoidal fin
(`TFIN_TOP`/`TFIN_BASE`), GEOMOD 3 or 4, or without `TFIN`/`HFIN`/`EOT` is an error (404-407): no
107 width is defined for it here. The copy is written below `$SCATHE_CACHE/cards/c107/` with a
header naming the kit file and its SHA-256 and one line per model with the derived values; the kit
is never edited. The mode is in every deck title (`card_compat 107`), so in every cache key (the
included copy is hashed too), in the table meta (`card`), in every Liberty file's header comment
(`model card:`), and tables made with `none` go to sets named `..._rawcard`.

## Proof at device level
`make device-report` (reports/devices_R_TT.md) and `tests/core_card.test` measure per-fin Idsat,
Vtsat and Vtlin of `nmos_rvt` and `pmos_rvt` (1 fin, l = 20 nm, TT, 25 C, 10 nA per fin) against
the ASAP7 paper (Clark et al., Microelectronics Journal 53 (2016), Tables 3-4):

| figure | published | card_compat 107 | as shipped |
|---|---|---|---|
| nmos_rvt Idsat | 37.85 uA | 36.98 uA (-2.29%) | 35.87 uA (-5.24%) |
| nmos_rvt Vtsat | 0.17 V | 168.6 mV | 184.0 mV |
| nmos_rvt Vtlin | 0.19 V | 187.3 mV | 200.6 mV |
| pmos_rvt Idsat | 32.88 uA | 32.17 uA (-2.16%) | 31.86 uA (-3.10%) |
| pmos_rvt Vtsat | 0.16 V | 160.1 mV | 166.2 mV |
| pmos_rvt Vtlin | 0.19 V | 186.8 mV | 190.1 mV |

Every threshold is within 5 mV and every Idsat within 3% with the translation; as shipped, five of
the six figures miss. A translation of the p-models only (planted fault, `scathe::card::only p`)
fails on both n-device thresholds.

## Why Idsat stays 2.2% low: two core changes, neither a width
Measured by a diagnostic rebuild of the kit's 111 source (`openvaf --target_cpu generic`, which
reproduces the kit's OSDI library exactly) with switches that put single 107 forms back, on the
translated TT card; the 107 source compared is the official 107.0.0 release (as kept in the public
Xyce repository, `utils/ADMS/examples/bsimcmg_107.0.0/code/bsimcmg_body.include`), 108.0.0 and a
109.0.0beta. Nothing of this rebuild is used by Scathe.

| 107-to-111 change | 111 | 107 | Idsat with the 107 form, n / p | width term? |
|---|---|---|---|---|
| `q0` of `etaiv = q0/(q0 + qia)` and `ids0` | line 1006: `q0 = 10*nVtm/rc + 2*qbs` (arrived in 110.0.0) | "Threshold voltage shift for doped MuGFET" block: `q0 = (5*nVtm*epssub/TFIN + 2*Qbul)/cox`; with the translation `rc = cox*TFIN/epssub`, so 111's first term is exactly twice 107's | +1.29% / +1.20% | no: a coefficient |
| core charge | lines 1026-1064, 1110-1148: unified-core charge with `ALPHA_UFCM = 0.5556` (parameters line 1337) | `coremod = 0`: doped double-gate surface potential solved for `phis`, `qis = vgsfbeff - phis - qbs`; at Vgs = 0.7 V 107 gives about 1% more charge (they agree below threshold) | +1.10% / +1.15% | no: a formulation (and `ALPHA_UFCM` has no 107 value; choosing one would be a fit) |
| scaling length `scl` | line 593 (unified) | double gate with an HFIN correction for GEOMOD 1 | -0.05% / -0.16%, Vtsat +0.7 mV | yes, but small and the wrong way; left as is |

With all three 107 forms the rebuild gives 37.850 / 32.877 uA (published 37.85 / 32.88) at the
same thresholds. In GEOMOD 4 the card has three free quantities and all three are already fixed by
`cox`, `Weff0` and `2*Ach/Weff_UFCM = TFIN`, so no further derived card value can restore `q0` or
the core. The remaining ~2.2% is a stated difference of the 111 core, within the 3% bound.

## Effect on the morning answer (`make example`, DFFHQNx1, TT, 20 ps / 1.44 fF, 2026-12-17)
Clk-to-Q and setup from direct runs, Qcrit of the slave node SS storing 1 with the clock low
(strike tr 1 ps, tf 50 ps), as shipped (`-card_compat none`) and translated (the default):

| age | clk-to-Q rise, none / 107 | clk-to-Q fall, none / 107 | setup rise, none / 107 | Qcrit SS, none / 107 |
|---|---|---|---|---|
| fresh | 59.74 / 58.40 ps | 59.55 / 57.80 ps | 9.91 / 9.51 ps | 2.10 / 2.10 fC |
| 22 mV DC | +3.00 / +2.92 ps | +2.25 / +2.16 ps | +0.35 / +0.33 ps | 2.05 / 2.05 fC |
| 41 mV DC | +5.84 / +5.67 ps | +4.49 / +4.31 ps | +0.71 / +0.66 ps | 2.00 / 2.00 fC |
| 77 mV DC | +12.00 / +11.65 ps | +9.64 / +9.24 ps | +1.52 / +1.47 ps | 1.90 / 1.90 fC |
| 41 mV AC | +5.15 / +5.00 ps | +3.93 / +3.78 ps | +0.65 / +0.58 ps | 2.02 / 2.01 fC |

The fresh cell is 1.3-1.8 ps faster and ages by 3-4% less in ps (the same in %); the slave-node
Qcrit, set by the p-device that restores a node held high, is the same to the 0.01 fC step.
