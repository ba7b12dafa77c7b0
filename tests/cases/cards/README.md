# Project-written model cards

Each card here is one `.model` statement written for one default rule, and it omits the value that the rule computes. The unit tests in `src/cards/rules.rs` resolve every card twice. One test holds the result to a hand calculation written out in its comment. The other runs the card in ngspice 45 as `m1 d g 0 0 NAME l=10u w=10u` with `vds = 0.05` V and `vbs = 0` at the card's `tnom`, and holds the result to `showmod m1` within 0.1 %.

We cannot read a computed `vth0` or `phi_s` from `showmod`, which prints the model default (0.7 V for an NMOS card without `vth0`). For those two the reference is the operating-point `vth` of the same device (`print @m1[vth]` after `op`). Every card that computes `vth0` therefore sets `k2`, `k3`, `dvt0`, `dvt0w`, `eta0` and `nlx` (`lpe0` at level 54) to zero, and the deck runs at `tnom`, so that `vth` equals `vth0`. Where `k1` is given, `phi_s` is solved back from `vth = vfb + phi_s + k1 sqrt(phi_s)`, and with `k1 = 0` that is simply `vth - vfb`. The following was measured on `vth0_level54`:

- The kit's remaining threshold terms (`lpeb = -7.082e-8`, `k3b`, `dvtp0`, `dvtp1`) do not move `vth` in its seven printed digits (0.3082663 V with and without them).
- Running at 27 C instead of the card's `tnom` of 30 C moves `vth` to 0.3113640 V (+1.0 %) through `kt1`, so the deck must run at `tnom`.

The level 54 cards write `version = 4.5`, which ngspice runs as BSIM4v5 like the kit's cards. Their other values come from the kit's `nfet_01v8` card (section `nshort_model.1` of `models_fet.spice`), with its expressions at their typical values. The level 49 cards write `version = 3.3.0`, and the level 8 card writes none, which ngspice also reads as BSIM3 3.3.

## Cards for the rules

| card | level | what it holds | rule exercised | ngspice reference |
|---|---|---|---|---|
| `vth0_level49.spice` | 49 | `nch = 2.4e17`, `k1 = 0.6`, `k2 = 0`, `tnom = 25`, no `vth0` | ni-1 with `vfb = -1`, ni-2 with `ni` at `tnom` | `vth` for `vth0` and `phi_s`, showmod for the rest |
| `vth0_gamma_level49.spice` | 49 | `nch`, `nsub`, no `k1`, `k2` or `vth0` | ni-1 with `k1` from `gamma1` and `gamma2` (ni-2, ni-4 to ni-6) | `vth` for `vth0` |
| `vth0_pmos_level49.spice` | 49 | a pmos card, no `vth0` or `tnom` | ni-1 negated for pmos, `tnom` and `u0` at their pmos defaults | `vth` (printed with the NMOS sign) for `vth0` and `phi_s` |
| `phi_level49.spice` | 49 | `nch = 4e23` m-3, `k1 = 0`, `vfb = -0.9`, no `vth0` | ni-2 with `nch` converted to cm-3, ni-1 with `vfb` given | `vth - vfb` for `phi_s` |
| `phi_gamma1_level49.spice` | 49 | `gamma1 = 0.8`, `k1 = 0`, `vfb = -0.9`, no `nch` or `vth0` | ni-3 (`nch` from `gamma1`), then ni-2 | `vth - vfb` for `phi_s` |
| `cgso_dlc_level49.spice` | 49 | `dlc = 2e-8`, `cgsl`, `cgdl`, no `cgso` or `cgdo` | nc-1 and nc-2, `dlc cox` less `cgsl` and `cgdl` | showmod `cgso`, `cgdo` |
| `cgso_xj_level49.spice` | 49 | `xj = 1.2e-7`, `lint`, no `dlc`, `cgso` or `cgdo` | nc-1 and nc-2, `0.6 xj cox` | showmod `cgso`, `cgdo` |
| `cgso_clamp_level49.spice` | 49 | `dlc cox` below `cgsl` and `cgdl` | nc-1 and nc-2 clamp at 0 | showmod `cgso`, `cgdo` (a listed miss, see below) |
| `cf_level49.spice` | 49 | `tox = 7e-9`, no `cf` | nc-3 | showmod `cf` |
| `u0_cm2_level49.spice` | 49 | `u0 = 450` | `u0` above 1 read in cm2/V/s | drain current against a second card with `u0 = 0.045` |
| `defaults_level8.spice` | 8 | only the zeroed threshold terms | defaults of A.1 to A.9, and every rule on them | `vth` for `vth0`, showmod for the rest |
| `vth0_level54.spice` | 54 | the kit's values, no `vth0` | BSIM4 `vth0` with `vfb = -1` and BSIM4 `phi_s` | `vth` for `vth0` and `phi_s` |
| `phi_level54.spice` | 54 | `ndep = 1.7e23` m-3, `phin = 0.05`, `k1 = 0`, no `vth0` | BSIM4 `phi_s = vtm0 ln(ndep / ni) + phin + 0.4` | `vth + 1` for `phi_s` |
| `cgso_dlc_level54.spice` | 54 | the kit's `dlc` with `cgsl = 1e-11`, `cgdl = 2e-11`, no `cgso` or `cgdo` | BSIM4 `dlc coxe` less `cgsl` and `cgdl` | showmod `cgso`, `cgdo` |
| `cgso_xj_level54.spice` | 54 | no `dlc`, `cgso` or `cgdo` | BSIM4 `0.6 xj coxe` | showmod `cgso`, `cgdo` |
| `cgso_negative_level54.spice` | 54 | `dlc coxe` below `cgsl` and `cgdl` | BSIM4 does not clamp, so both are negative | showmod `cgso`, `cgdo` |
| `cf_level54.spice` | 54 | no `cf` | BSIM4 `cf` with `toxe` and `epsrox` | showmod `cf` |
| `toxp_level54.spice` | 54 | `toxp = 4e-9`, `dtox = 1.48e-10`, no `toxe`, `cf`, `dlc`, `cgso` or `cgdo` | `toxe = toxp + dtox` for `coxe`, while `cf` uses the 3e-9 m default of `toxe` | showmod `toxe`, `cf`, `cgso` |
| `u0_cm2_level54.spice` | 54 | `u0 = 318.614` | `u0` above 1 read in cm2/V/s | drain current against a second card with `u0 = 0.0318614` |
| `defaults_level54.spice` | 54 | only the zeroed threshold terms | BSIM4 defaults, `k1` from `gamma1` and `gamma2` | `vth` for `vth0`, showmod for the rest |

## Cards that must fail

| card | what is wrong | expected failure |
|---|---|---|
| `no_level.spice` | no `level`, which ngspice would read as level 1 | "card has no level" |
| `level3.spice` | level 3 | not a BSIM3v3 or BSIM4 level |
| `k1_missing_level49.spice` | `vth0` and `k1` omitted while `k2` is given | ni-2 computes `k1` only without both, and ngspice would silently put in 0.53 |
| `nch_negative_level49.spice` | `nch = -2.4e17` | doping not positive |
| `nch_zero_level49.spice` | `nch = 0` | doping not positive |
| `ndep_negative_level54.spice` | `ndep = -1.7e17` with `vth0` given | doping not positive, because `phi_s` is reported for every card |

## What ngspice does differently

- ngspice's BSIM3 does not clamp `cgso` and `cgdo` at zero, so on `cgso_clamp_level49` it prints -1.32637e-11 and -2.32637e-11 F/m against our 0. We keep the manual's clamp, and the case stands in `signoff/pending` as `case:cards-cgso-clamp-level49`.
- `showmod` prints `u0` as written (450 on `u0_cm2_level49`), although ngspice divides it by 1e4 before use. The drain currents of the written card and of its converted copy agree exactly (2.818102 uA at level 49, 5.805905 uA at level 54).
- On `phi_gamma1_level49` ngspice warns that `gamma1` is ignored because `k1` is given, but it still sets `nch` from `gamma1` as note ni-3 says.
- ngspice drops the manual's spellings `cgs1`, `cgd1` and `jssw` with a warning. We read them as `cgsl`, `cgdl` and `jsws`, so a card spelled the manual's way resolves to values that ngspice does not use.

The `library/` folder beside these cards holds the library reader's cases, which are not listed here.

## Library reader

`library/made_up.lib.spice` is a made-up combined library in the kit's form for the tests of `src/cards/library.rs` and `src/cards/mod.rs`. Its sections `tt` and `ss` include `library/parts/globals.spice` (a global used before it is defined, `.option scale`, the `;` and ` $` comment forms) and `library/parts/devices.spice` (a device subcircuit with its parameters and two binned cards, one of them written in parentheses over a continuation line, and a diode card that is no MOS card). Section `broken` includes a file that does not exist, `unbalanced` a parameter with an unbalanced parenthesis, and `nolevel` a card without a level.
