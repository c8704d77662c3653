# saved-band: block interfaces

The contract between the blocks of `spice/`: ports in order, levels, senses and currents. The budgets
are those of the architecture (section "Blocks, ports and budgets"); the measured figures are in
`doc/review.md` and the README, each with the run that made it.

## Conventions of every file in spice/

- One block a file, `spice/CELL.sp`, holding `.subckt CELL ports...` and nothing else (no `.include`, no
  models, no `.param` lines). Parents (`ring`, `divider`, `ripple`, `saved_band`) only instantiate leaves.
- FinFETs are written `Nname d g s b nmos_lvt nfin=K l=21n delvtrand={mm*agauss(0, 0.010/sqrt(K), 1)} $ reason`,
  the reason for the size in the comment after `$`. Only `nmos_lvt` and `pmos_lvt`. `l=42n` where flicker
  matters more than speed. K is the same number on the `nfin` and in the `sqrt`.
- `mm` is a global parameter that every deck defines (`.param mm=0`); the ring bench sets 1.
- Every ideal resistor is `R... a b {VALUE*rscale}`, every ideal capacitor `C... a b {VALUE*cscale}`.
- The block that drives a net carries its wire load on it: `Cw_NET NET vss {0.15f*wirex*cscale}` on each
  internal node and each output. Inputs are loaded by their driver. The lanes' 2 fF inputs (four a phase)
  are the bench's load.
- All logic levels are full swing, 0 to vdd. Supplies are the ports `vdd` and `vss`.

## Currents between bias and its users

`bias` sinks each reference current through an NMOS mirror output on its ports `i_cp`, `i_amp`, `i_vco`;
the users of `i_amp` and `i_vco` hold their port with a diode-connected PMOS from vdd and mirror from it. `cp`
holds `i_cp` at vctrl (0.2 V to vdd - 0.2 V): a reference PMOS, held there by an amplifier, carries it, so the
up sources copy it at their own drain voltage; bias's `i_cp` output is cascoded for that span. With `pd = 1` every
current is 0 and `vcal` is left to the filter's own state.

| port | nominal at tt | made as |
|---|---|---|
| `i_cp` | 10 uA | alpha x vdd / R_b, R_b ideal like R1, so that Icp x R1 does not move with R (DR5) |
| `i_amp` | 5 uA | from the beta multiplier |
| `i_vco` | 10 uA | from the beta multiplier |
| `vcal` | vdd / 2 | low-impedance source, (R_vcal + Ron) x (C1 + C2) <= 5 ns (DR3) |

## Ports

| cell | ports, in order | senses |
|---|---|---|
| `bias` | pd i_cp i_amp i_vco vcal vdd vss | pd = 1 turns all off |
| `pfd` | ref fb rst up upb dn dnb upl dnl vdd vss | rising edges; up: ref leads; rst = 1 holds up and dn low; upl = up sampled at ref + t_ld, dnl = dn sampled at fb + t_ld |
| `cp` | up upb dn dnb en isel0 isel1 i_cp i_amp vctrl vdd vss | up sources Icp into vctrl, dn sinks it; Icp = 25 uA x (1 + 2 isel1 + isel0); en = 0 steers both sources to the dummy |
| `lpf` | vctrl vcal cal vss | R1 + C1 from vctrl to vss, C2 from vctrl to vss; cal = 1 ties vctrl and the R1-C1 node to vcal |
| `vco_vi` | vctrl i_vco vtp vtn vdd vss | f rises with vctrl |
| `vco_stage` | inp inn outp outn vtp vtn vdd vss | inverting: outp falls as inp rises |
| `cap_bank` | node b0 b1 b2 b3 b4 b5 vss | bi = 1 connects the capacitor of weight 2^i: f falls as the code rises |
| `phase_buf` | in out vdd vss | drives four lanes' 2 fF inputs |
| `tap_buf` | in out vdd vss | the divider's and counter's taps, and the dummies on the other ring nodes |
| `div23` | fin mod_in p rst fout mod_out vdd vss | TSPC 2/3 cell; chain of four gives N = 16 + p[3:0]; rst = 1 holds the cell |
| `cnt_gate` | clk clkb en clr cko cko_b vdd vss | en retimed to clk; counts half cycles with clkb (DR7) |
| `tff` | clk clr q qb vdd vss | toggles on the rising edge of clk; clr = 1 clears q to 0 |

Parents:

| cell | ports, in order |
|---|---|
| `ring` | vtp vtn b0 b1 b2 b3 b4 b5 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 tap0 tap4 vdd vss |
| `divider` | fin p0 p1 p2 p3 rst fb vdd vss |
| `ripple` | ck0 ck4 en clr qh q0 q1 q2 q3 cnt_clk vdd vss |
| `saved_band` | ref pd cal cp_en pfd_rst div_rst cnt_en cnt_clr isel0 isel1 b0 b1 b2 b3 b4 b5 p0 p1 p2 p3 ck0 ck1 ck2 ck3 ck4 ck5 ck6 ck7 fb up dn upl dnl qh q0 q1 q2 q3 cnt_clk vctrl vdd vss |

In `ring`, ckK is the phase at K x 45 degrees (K x T/8), after its `phase_buf`; tap0 and tap4 are ck0's and
ck4's ring nodes through `tap_buf`. `ripple`'s count in half cycles is defined in `spice/ripple.sp`.
