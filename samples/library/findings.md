# Findings

Made by `jamlimit run --set library at commit 2a0485e`.

A pin is a finding where its derived and shipped max_capacitance differ by more than 25 %. Findings are reported, not failed.

| cell | flavour | corner | pin | derived (fF) | shipped (fF) | difference | limiting state | edge | max_transition (ps) | source | finding |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | R | tt | Y | 227.3 | 368.6 | -38.3 % | Y.A | rise | 320 | default_max_transition | yes |
| BUFx4f_ASAP7_75t_R | R | tt | Y | 139.4 | 184.3 | -24.4 % | Y.A | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_R | R | tt | Y | 15.37 | 23.04 | -33.3 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_R | R | tt | Y | 233.8 | 23.04 | +914.7 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_R | R | tt | Y | 230.9 | 23.04 | +902.0 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | tt | CON | 229.2 | 46.08 | +397.3 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | tt | SN | 157 | 46.08 | +240.7 % | SN.CI.A0B0 | rise | 4000 | default_max_transition | yes |
| INVx8_ASAP7_75t_L | L | tt | Y | 260.4 | 368.6 | -29.4 % | Y.A | rise | 320 | default_max_transition | yes |
| BUFx4f_ASAP7_75t_L | L | tt | Y | 163.7 | 184.3 | -11.2 % | Y.A | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_L | L | tt | Y | 18.36 | 23.04 | -20.3 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| XOR2xp5_ASAP7_75t_L | L | tt | Y | 281.6 | 23.04 | +1122.0 % | Y.B.A0 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_L | L | tt | Y | 277.5 | 23.04 | +1104.6 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | tt | CON | 275.1 | 46.08 | +497.1 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | tt | SN | 190.2 | 46.08 | +312.7 % | SN.CI.A0B0 | rise | 4000 | default_max_transition | yes |
| INVx8_ASAP7_75t_SL | SL | tt | Y | 285.6 | 368.6 | -22.5 % | Y.A | rise | 320 | default_max_transition | no |
| BUFx4f_ASAP7_75t_SL | SL | tt | Y | 182.4 | 184.3 | -1.1 % | Y.A | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_SL | SL | tt | Y | 20.67 | 23.04 | -10.3 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| XOR2xp5_ASAP7_75t_SL | SL | tt | Y | 321.9 | 23.04 | +1297.3 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_SL | SL | tt | Y | 316.9 | 23.04 | +1275.6 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | tt | CON | 313.7 | 46.08 | +580.9 % | CON.CI.A0B1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | tt | SN | 218.6 | 46.08 | +374.3 % | SN.A.B0CI0 | rise | 4000 | default_max_transition | yes |

## Receiver-limited loads

The load at which the output transition reaches the least input max_transition of the shipped file.

| cell | pin | receiver max_transition (ps) | from input | load (fF) |
|---|---|---|---|---|
| INVx8_ASAP7_75t_R | Y | 320 | A | 227.3 |
| BUFx4f_ASAP7_75t_R | Y | 320 | A | 139.4 |
| AOI22xp5_ASAP7_75t_R | Y | 320 | A1 | 15.37 |
| XOR2xp5_ASAP7_75t_R | Y | 320 | A | 16.17 |
| MAJIxp5_ASAP7_75t_R | Y | 320 | A | 15.16 |
| FAx1_ASAP7_75t_R | CON | 320 | A | 14.6 |
| FAx1_ASAP7_75t_R | SN | 320 | A | 10.12 |
| INVx8_ASAP7_75t_L | Y | 320 | A | 260.4 |
| BUFx4f_ASAP7_75t_L | Y | 320 | A | 163.7 |
| AOI22xp5_ASAP7_75t_L | Y | 320 | A1 | 18.36 |
| XOR2xp5_ASAP7_75t_L | Y | 320 | A | 19.41 |
| MAJIxp5_ASAP7_75t_L | Y | 320 | A | 18.09 |
| FAx1_ASAP7_75t_L | CON | 320 | A | 17.41 |
| FAx1_ASAP7_75t_L | SN | 320 | A | 12.26 |
| INVx8_ASAP7_75t_SL | Y | 320 | A | 285.6 |
| BUFx4f_ASAP7_75t_SL | Y | 320 | A | 182.4 |
| AOI22xp5_ASAP7_75t_SL | Y | 320 | A1 | 20.67 |
| XOR2xp5_ASAP7_75t_SL | Y | 320 | A | 21.69 |
| MAJIxp5_ASAP7_75t_SL | Y | 320 | A | 20.39 |
| FAx1_ASAP7_75t_SL | CON | 320 | A | 19.6 |
| FAx1_ASAP7_75t_SL | SN | 320 | A | 13.91 |
