# Samples

`INVx8_ASAP7_75t_R.tt.lib` is the library that `jamlimit run --set sample` writes for INVx8, flavour R, at the typical corner (7nm_TT, 0.7 V, 25 C). It was made at commit 313c98e and copied here unchanged. Signoff's `rebuilt` check holds it to every fresh build of the sample within 1 % or 0.5 ps. The figures below come from the same run and from `signoff run signoff/sample.toml` on its output.

## Limits

Both output pins take the INVBUF file's `default_max_transition` of 320 ps, since neither has its own. The direct run is the limiting state and edge at the derived load and the largest index slew (320 ps). The first estimate is the base-grid fit solved at that slew, before the bracketing runs.

| cell | pin | max_capacitance (fF) | limiting edge | direct run | first estimate error |
|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | Y | 227.3 | rise | 319.09 ps (-0.28 %) | -0.60 % |
| BUFx4f_ASAP7_75t_R | Y | 139.4 | rise | 319.95 ps (-0.02 %) | -0.85 % |

## Drive model against the kit

The fitted model, evaluated at each of the 49 grid points of the kit's table of the same arc and edge, has a median error of 5.3 % over both cells of flavour R (392 points). Delay alone is 7.9 % (worst 183 %, at the lightest loads, where the linear intrinsic term is poorest), and transition alone is 4.0 % (worst 35 %). On the refinement midpoints, which the fit never saw, the median error per edge is 9.7 % to 11.2 % for the INVx8 delays and at most 4.0 % elsewhere. Signoff's `reference` figure, our written ngspice tables against the kit, is a median of 3.50 %.

## Findings

| cell | pin | derived (fF) | shipped (fF) | difference | finding |
|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | Y | 227.3 | 368.6 | -38.3 % | yes |
| BUFx4f_ASAP7_75t_R | Y | 139.4 | 184.3 | -24.4 % | no (inside 25 %) |

The shipped max_capacitance of INVx8 is the last load of its table, where the kit's own rise transition at 320 ps of input slew is 465 ps. The receiver-limited load of both pins equals max_capacitance, because the least input max_transition of the INVBUF file is also 320 ps.
