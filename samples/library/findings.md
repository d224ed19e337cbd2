# Findings

Made by `jamlimit run --set library at commit 25355b6`.

A pin is a finding where its derived and shipped max_capacitance differ by more than 25 %. Findings are reported, not failed.

| cell | flavour | corner | pin | derived (fF) | shipped (fF) | difference | limiting state | edge | max_transition (ps) | source | finding |
|---|---|---|---|---|---|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | R | tt | Y | 227 | 368.6 | -38.4 % | Y.A | rise | 320 | default_max_transition | yes |
| INVx8_ASAP7_75t_R | R | ff | Y | 325.3 | 368.6 | -11.8 % | Y.A | rise | 320 | default_max_transition | no |
| INVx8_ASAP7_75t_R | R | ss | Y | 138.9 | 368.6 | -62.3 % | Y.A | rise | 320 | default_max_transition | yes |
| BUFx4f_ASAP7_75t_R | R | tt | Y | 139.3 | 184.3 | -24.4 % | Y.A | rise | 320 | default_max_transition | no |
| BUFx4f_ASAP7_75t_R | R | ff | Y | 205 | 184.3 | +11.2 % | Y.A | rise | 320 | default_max_transition | no |
| BUFx4f_ASAP7_75t_R | R | ss | Y | 84.87 | 184.3 | -54.0 % | Y.A | rise | 320 | default_max_transition | yes |
| AOI22xp5_ASAP7_75t_R | R | tt | Y | 15.36 | 23.04 | -33.3 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | yes |
| AOI22xp5_ASAP7_75t_R | R | ff | Y | 23.23 | 23.04 | +0.8 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_R | R | ss | Y | 8.892 | 23.04 | -61.4 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_R | R | tt | Y | 233.8 | 23.04 | +914.6 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_R | R | ff | Y | 24.64 | 23.04 | +6.9 % | Y.A.B1 | rise | 320 | default_max_transition | no |
| XOR2xp5_ASAP7_75t_R | R | ss | Y | 140.1 | 23.04 | +508.3 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_R | R | tt | Y | 230.8 | 23.04 | +901.9 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_R | R | ff | Y | 22.78 | 23.04 | -1.1 % | Y.A.B0C1 | rise | 320 | default_max_transition | no |
| MAJIxp5_ASAP7_75t_R | R | ss | Y | 139.1 | 23.04 | +503.7 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | tt | CON | 229.1 | 46.08 | +397.2 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | tt | SN | 157 | 46.08 | +240.7 % | SN.CI.A0B0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | ff | CON | 22.08 | 46.08 | -52.1 % | CON.CI.A0B1 | rise | 320 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | ff | SN | 15.48 | 46.08 | -66.4 % | SN.CI.A0B0 | rise | 320 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | ss | CON | 138.2 | 46.08 | +199.8 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_R | R | ss | SN | 93.73 | 46.08 | +103.4 % | SN.CI.A0B0 | rise | 4000 | default_max_transition | yes |
| DFFLQNx1_ASAP7_75t_R | R | tt | QN | 35.49 | 46.08 | -23.0 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFLQNx1_ASAP7_75t_R | R | ff | QN | 53.18 | 46.08 | +15.4 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFLQNx1_ASAP7_75t_R | R | ss | QN | 21.19 | 46.08 | -54.0 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFHQNx1_ASAP7_75t_R | R | tt | QN | 35.5 | 46.08 | -23.0 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFHQNx1_ASAP7_75t_R | R | ff | QN | 53.19 | 46.08 | +15.4 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFHQNx1_ASAP7_75t_R | R | ss | QN | 21.2 | 46.08 | -54.0 % | QN.CLK | rise | 320 | default_max_transition | yes |
| INVx8_ASAP7_75t_L | L | tt | Y | 260.2 | 368.6 | -29.4 % | Y.A | rise | 320 | default_max_transition | yes |
| INVx8_ASAP7_75t_L | L | ff | Y | 357.9 | 368.6 | -2.9 % | Y.A | rise | 320 | default_max_transition | no |
| INVx8_ASAP7_75t_L | L | ss | Y | 166.7 | 368.6 | -54.8 % | Y.A | rise | 320 | default_max_transition | yes |
| BUFx4f_ASAP7_75t_L | L | tt | Y | 163.6 | 184.3 | -11.2 % | Y.A | rise | 320 | default_max_transition | no |
| BUFx4f_ASAP7_75t_L | L | ff | Y | 229.1 | 184.3 | +24.3 % | Y.A | rise | 320 | default_max_transition | no |
| BUFx4f_ASAP7_75t_L | L | ss | Y | 104.6 | 184.3 | -43.2 % | Y.A | rise | 320 | default_max_transition | yes |
| AOI22xp5_ASAP7_75t_L | L | tt | Y | 18.35 | 23.04 | -20.4 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_L | L | ff | Y | 26.51 | 23.04 | +15.1 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_L | L | ss | Y | 11.12 | 23.04 | -51.7 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_L | L | tt | Y | 281.5 | 23.04 | +1121.7 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_L | L | ff | Y | 402.8 | 23.04 | +1648.2 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_L | L | ss | Y | 176.2 | 23.04 | +664.7 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_L | L | tt | Y | 277.5 | 23.04 | +1104.3 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_L | L | ff | Y | 394.7 | 23.04 | +1613.3 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_L | L | ss | Y | 174.7 | 23.04 | +658.1 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | tt | CON | 275 | 46.08 | +496.9 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | tt | SN | 190.2 | 46.08 | +312.7 % | SN.B.A0CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | ff | CON | 390.3 | 46.08 | +746.9 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | ff | SN | 273 | 46.08 | +492.4 % | SN.CI.A0B0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | ss | CON | 173.3 | 46.08 | +276.2 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_L | L | ss | SN | 118.4 | 46.08 | +156.9 % | SN.A.B0CI0 | rise | 4000 | default_max_transition | yes |
| DFFLQNx1_ASAP7_75t_L | L | tt | QN | 42.09 | 46.08 | -8.7 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFLQNx1_ASAP7_75t_L | L | ff | QN | 60.03 | 46.08 | +30.3 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFLQNx1_ASAP7_75t_L | L | ss | QN | 26.47 | 46.08 | -42.6 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFHQNx1_ASAP7_75t_L | L | tt | QN | 42.11 | 46.08 | -8.6 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFHQNx1_ASAP7_75t_L | L | ff | QN | 60.04 | 46.08 | +30.3 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFHQNx1_ASAP7_75t_L | L | ss | QN | 26.49 | 46.08 | -42.5 % | QN.CLK | rise | 320 | default_max_transition | yes |
| INVx8_ASAP7_75t_SL | SL | tt | Y | 285.3 | 368.6 | -22.6 % | Y.A | rise | 320 | default_max_transition | no |
| INVx8_ASAP7_75t_SL | SL | ff | Y | 378.1 | 368.6 | +2.6 % | Y.A | rise | 320 | default_max_transition | no |
| INVx8_ASAP7_75t_SL | SL | ss | Y | 189 | 368.6 | -48.7 % | Y.A | rise | 320 | default_max_transition | yes |
| BUFx4f_ASAP7_75t_SL | SL | tt | Y | 182.3 | 184.3 | -1.1 % | Y.A | rise | 320 | default_max_transition | no |
| BUFx4f_ASAP7_75t_SL | SL | ff | Y | 246.5 | 184.3 | +33.7 % | Y.A | rise | 320 | default_max_transition | yes |
| BUFx4f_ASAP7_75t_SL | SL | ss | Y | 120.9 | 184.3 | -34.4 % | Y.A | rise | 320 | default_max_transition | yes |
| AOI22xp5_ASAP7_75t_SL | SL | tt | Y | 20.65 | 23.04 | -10.4 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_SL | SL | ff | Y | 28.58 | 23.04 | +24.1 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | no |
| AOI22xp5_ASAP7_75t_SL | SL | ss | Y | 12.88 | 23.04 | -44.1 % | Y.B1.A10A21B21 | rise | 320 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_SL | SL | tt | Y | 321.9 | 23.04 | +1297.0 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_SL | SL | ff | Y | 444.3 | 23.04 | +1828.5 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| XOR2xp5_ASAP7_75t_SL | SL | ss | Y | 208.3 | 23.04 | +804.1 % | Y.A.B1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_SL | SL | tt | Y | 316.9 | 23.04 | +1275.3 % | Y.B.A0C1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_SL | SL | ff | Y | 434.9 | 23.04 | +1787.8 % | Y.B.A0C1 | rise | 4000 | default_max_transition | yes |
| MAJIxp5_ASAP7_75t_SL | SL | ss | Y | 206.5 | 23.04 | +796.4 % | Y.A.B0C1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | tt | CON | 313.7 | 46.08 | +580.7 % | CON.CI.A0B1 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | tt | SN | 218.6 | 46.08 | +374.3 % | SN.A.B0CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | ff | CON | 429.3 | 46.08 | +831.6 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | ff | SN | 302.5 | 46.08 | +556.5 % | SN.B.A0CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | ss | CON | 204.8 | 46.08 | +344.5 % | CON.A.B1CI0 | rise | 4000 | default_max_transition | yes |
| FAx1_ASAP7_75t_SL | SL | ss | SN | 140.5 | 46.08 | +204.9 % | SN.A.B0CI0 | rise | 4000 | default_max_transition | yes |
| DFFLQNx1_ASAP7_75t_SL | SL | tt | QN | 47.4 | 46.08 | +2.9 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFLQNx1_ASAP7_75t_SL | SL | ff | QN | 65.26 | 46.08 | +41.6 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFLQNx1_ASAP7_75t_SL | SL | ss | QN | 30.99 | 46.08 | -32.8 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFHQNx1_ASAP7_75t_SL | SL | tt | QN | 47.42 | 46.08 | +2.9 % | QN.CLK | rise | 320 | default_max_transition | no |
| DFFHQNx1_ASAP7_75t_SL | SL | ff | QN | 65.29 | 46.08 | +41.7 % | QN.CLK | rise | 320 | default_max_transition | yes |
| DFFHQNx1_ASAP7_75t_SL | SL | ss | QN | 31.02 | 46.08 | -32.7 % | QN.CLK | rise | 320 | default_max_transition | yes |

## Limits from default_max_transition

These output pins have no max_transition of their own, so their limit follows the default_max_transition of their shipped file.

| shipped file | default_max_transition (ps) | output pins |
|---|---|---|
| asap7sc7p5t_AO_LVT_FF_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_L/Y (ff) |
| asap7sc7p5t_AO_LVT_SS_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_L/Y (ss) |
| asap7sc7p5t_AO_LVT_TT_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_L/Y (tt) |
| asap7sc7p5t_AO_RVT_FF_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_R/Y (ff) |
| asap7sc7p5t_AO_RVT_SS_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_R/Y (ss) |
| asap7sc7p5t_AO_RVT_TT_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_R/Y (tt) |
| asap7sc7p5t_AO_SLVT_FF_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_SL/Y (ff) |
| asap7sc7p5t_AO_SLVT_SS_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_SL/Y (ss) |
| asap7sc7p5t_AO_SLVT_TT_nldm_211120.lib.gz | 320 | AOI22xp5_ASAP7_75t_SL/Y (tt) |
| asap7sc7p5t_INVBUF_LVT_FF_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_L/Y (ff), BUFx4f_ASAP7_75t_L/Y (ff) |
| asap7sc7p5t_INVBUF_LVT_SS_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_L/Y (ss), BUFx4f_ASAP7_75t_L/Y (ss) |
| asap7sc7p5t_INVBUF_LVT_TT_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_L/Y (tt), BUFx4f_ASAP7_75t_L/Y (tt) |
| asap7sc7p5t_INVBUF_RVT_FF_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_R/Y (ff), BUFx4f_ASAP7_75t_R/Y (ff) |
| asap7sc7p5t_INVBUF_RVT_SS_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_R/Y (ss), BUFx4f_ASAP7_75t_R/Y (ss) |
| asap7sc7p5t_INVBUF_RVT_TT_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_R/Y (tt), BUFx4f_ASAP7_75t_R/Y (tt) |
| asap7sc7p5t_INVBUF_SLVT_FF_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_SL/Y (ff), BUFx4f_ASAP7_75t_SL/Y (ff) |
| asap7sc7p5t_INVBUF_SLVT_SS_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_SL/Y (ss), BUFx4f_ASAP7_75t_SL/Y (ss) |
| asap7sc7p5t_INVBUF_SLVT_TT_nldm_220122.lib.gz | 320 | INVx8_ASAP7_75t_SL/Y (tt), BUFx4f_ASAP7_75t_SL/Y (tt) |
| asap7sc7p5t_SEQ_LVT_FF_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_L/QN (ff), DFFHQNx1_ASAP7_75t_L/QN (ff) |
| asap7sc7p5t_SEQ_LVT_SS_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_L/QN (ss), DFFHQNx1_ASAP7_75t_L/QN (ss) |
| asap7sc7p5t_SEQ_LVT_TT_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_L/QN (tt), DFFHQNx1_ASAP7_75t_L/QN (tt) |
| asap7sc7p5t_SEQ_RVT_FF_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_R/QN (ff), DFFHQNx1_ASAP7_75t_R/QN (ff) |
| asap7sc7p5t_SEQ_RVT_SS_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_R/QN (ss), DFFHQNx1_ASAP7_75t_R/QN (ss) |
| asap7sc7p5t_SEQ_RVT_TT_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_R/QN (tt), DFFHQNx1_ASAP7_75t_R/QN (tt) |
| asap7sc7p5t_SEQ_SLVT_FF_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_SL/QN (ff), DFFHQNx1_ASAP7_75t_SL/QN (ff) |
| asap7sc7p5t_SEQ_SLVT_SS_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_SL/QN (ss), DFFHQNx1_ASAP7_75t_SL/QN (ss) |
| asap7sc7p5t_SEQ_SLVT_TT_nldm_220123.lib | 320 | DFFLQNx1_ASAP7_75t_SL/QN (tt), DFFHQNx1_ASAP7_75t_SL/QN (tt) |
| asap7sc7p5t_SIMPLE_LVT_FF_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_L/Y (ff), MAJIxp5_ASAP7_75t_L/Y (ff), FAx1_ASAP7_75t_L/CON (ff), FAx1_ASAP7_75t_L/SN (ff) |
| asap7sc7p5t_SIMPLE_LVT_SS_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_L/Y (ss), MAJIxp5_ASAP7_75t_L/Y (ss), FAx1_ASAP7_75t_L/CON (ss), FAx1_ASAP7_75t_L/SN (ss) |
| asap7sc7p5t_SIMPLE_LVT_TT_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_L/Y (tt), MAJIxp5_ASAP7_75t_L/Y (tt), FAx1_ASAP7_75t_L/CON (tt), FAx1_ASAP7_75t_L/SN (tt) |
| asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz | 320 | XOR2xp5_ASAP7_75t_R/Y (ff), MAJIxp5_ASAP7_75t_R/Y (ff), FAx1_ASAP7_75t_R/CON (ff), FAx1_ASAP7_75t_R/SN (ff) |
| asap7sc7p5t_SIMPLE_RVT_SS_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_R/Y (ss), MAJIxp5_ASAP7_75t_R/Y (ss), FAx1_ASAP7_75t_R/CON (ss), FAx1_ASAP7_75t_R/SN (ss) |
| asap7sc7p5t_SIMPLE_RVT_TT_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_R/Y (tt), MAJIxp5_ASAP7_75t_R/Y (tt), FAx1_ASAP7_75t_R/CON (tt), FAx1_ASAP7_75t_R/SN (tt) |
| asap7sc7p5t_SIMPLE_SLVT_FF_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_SL/Y (ff), MAJIxp5_ASAP7_75t_SL/Y (ff), FAx1_ASAP7_75t_SL/CON (ff), FAx1_ASAP7_75t_SL/SN (ff) |
| asap7sc7p5t_SIMPLE_SLVT_SS_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_SL/Y (ss), MAJIxp5_ASAP7_75t_SL/Y (ss), FAx1_ASAP7_75t_SL/CON (ss), FAx1_ASAP7_75t_SL/SN (ss) |
| asap7sc7p5t_SIMPLE_SLVT_TT_nldm_211120.lib.gz | 4000 | XOR2xp5_ASAP7_75t_SL/Y (tt), MAJIxp5_ASAP7_75t_SL/Y (tt), FAx1_ASAP7_75t_SL/CON (tt), FAx1_ASAP7_75t_SL/SN (tt) |

asap7sc7p5t_SIMPLE_RVT_FF_nldm_250407.lib.gz gives 320 ps where the other SIMPLE files give 4000 ps, so the limits of XOR2xp5_ASAP7_75t_R/Y (ff), MAJIxp5_ASAP7_75t_R/Y (ff), FAx1_ASAP7_75t_R/CON (ff), FAx1_ASAP7_75t_R/SN (ff) follow 320 ps.

## Receiver-limited loads

The load at which the output transition reaches the least input max_transition of the shipped file.

| cell | corner | pin | receiver max_transition (ps) | from input | load (fF) |
|---|---|---|---|---|---|
| INVx8_ASAP7_75t_R | tt | Y | 320 | A | 227 |
| INVx8_ASAP7_75t_R | ff | Y | 320 | A | 325.3 |
| INVx8_ASAP7_75t_R | ss | Y | 320 | A | 138.9 |
| BUFx4f_ASAP7_75t_R | tt | Y | 320 | A | 139.3 |
| BUFx4f_ASAP7_75t_R | ff | Y | 320 | A | 205 |
| BUFx4f_ASAP7_75t_R | ss | Y | 320 | A | 84.87 |
| AOI22xp5_ASAP7_75t_R | tt | Y | 320 | A1 | 15.36 |
| AOI22xp5_ASAP7_75t_R | ff | Y | 320 | A1 | 23.23 |
| AOI22xp5_ASAP7_75t_R | ss | Y | 320 | A1 | 8.892 |
| XOR2xp5_ASAP7_75t_R | tt | Y | 320 | A | 16.16 |
| XOR2xp5_ASAP7_75t_R | ff | Y | 320 | A | 24.64 |
| XOR2xp5_ASAP7_75t_R | ss | Y | 320 | A | 9.341 |
| MAJIxp5_ASAP7_75t_R | tt | Y | 320 | A | 15.14 |
| MAJIxp5_ASAP7_75t_R | ff | Y | 320 | A | 22.78 |
| MAJIxp5_ASAP7_75t_R | ss | Y | 320 | A | 8.803 |
| FAx1_ASAP7_75t_R | tt | CON | 320 | A | 14.58 |
| FAx1_ASAP7_75t_R | tt | SN | 320 | A | 10.12 |
| FAx1_ASAP7_75t_R | ff | CON | 320 | A | 22.08 |
| FAx1_ASAP7_75t_R | ff | SN | 320 | A | 15.48 |
| FAx1_ASAP7_75t_R | ss | CON | 320 | A | 8.287 |
| FAx1_ASAP7_75t_R | ss | SN | 320 | A | 5.744 |
| DFFLQNx1_ASAP7_75t_R | tt | QN | 320 | CLK | 35.49 |
| DFFLQNx1_ASAP7_75t_R | ff | QN | 320 | CLK | 53.18 |
| DFFLQNx1_ASAP7_75t_R | ss | QN | 320 | CLK | 21.19 |
| DFFHQNx1_ASAP7_75t_R | tt | QN | 320 | CLK | 35.5 |
| DFFHQNx1_ASAP7_75t_R | ff | QN | 320 | CLK | 53.19 |
| DFFHQNx1_ASAP7_75t_R | ss | QN | 320 | CLK | 21.2 |
| INVx8_ASAP7_75t_L | tt | Y | 320 | A | 260.2 |
| INVx8_ASAP7_75t_L | ff | Y | 320 | A | 357.9 |
| INVx8_ASAP7_75t_L | ss | Y | 320 | A | 166.7 |
| BUFx4f_ASAP7_75t_L | tt | Y | 320 | A | 163.6 |
| BUFx4f_ASAP7_75t_L | ff | Y | 320 | A | 229.1 |
| BUFx4f_ASAP7_75t_L | ss | Y | 320 | A | 104.6 |
| AOI22xp5_ASAP7_75t_L | tt | Y | 320 | A1 | 18.35 |
| AOI22xp5_ASAP7_75t_L | ff | Y | 320 | A1 | 26.51 |
| AOI22xp5_ASAP7_75t_L | ss | Y | 320 | A1 | 11.12 |
| XOR2xp5_ASAP7_75t_L | tt | Y | 320 | A | 19.4 |
| XOR2xp5_ASAP7_75t_L | ff | Y | 320 | A | 28.17 |
| XOR2xp5_ASAP7_75t_L | ss | Y | 320 | A | 11.71 |
| MAJIxp5_ASAP7_75t_L | tt | Y | 320 | A | 18.07 |
| MAJIxp5_ASAP7_75t_L | ff | Y | 320 | A | 25.95 |
| MAJIxp5_ASAP7_75t_L | ss | Y | 320 | A | 11.02 |
| FAx1_ASAP7_75t_L | tt | CON | 320 | A | 17.39 |
| FAx1_ASAP7_75t_L | tt | SN | 320 | A | 12.25 |
| FAx1_ASAP7_75t_L | ff | CON | 320 | A | 25.11 |
| FAx1_ASAP7_75t_L | ff | SN | 320 | A | 17.86 |
| FAx1_ASAP7_75t_L | ss | CON | 320 | A | 10.42 |
| FAx1_ASAP7_75t_L | ss | SN | 320 | A | 7.29 |
| DFFLQNx1_ASAP7_75t_L | tt | QN | 320 | CLK | 42.09 |
| DFFLQNx1_ASAP7_75t_L | ff | QN | 320 | CLK | 60.03 |
| DFFLQNx1_ASAP7_75t_L | ss | QN | 320 | CLK | 26.47 |
| DFFHQNx1_ASAP7_75t_L | tt | QN | 320 | CLK | 42.11 |
| DFFHQNx1_ASAP7_75t_L | ff | QN | 320 | CLK | 60.04 |
| DFFHQNx1_ASAP7_75t_L | ss | QN | 320 | CLK | 26.49 |
| INVx8_ASAP7_75t_SL | tt | Y | 320 | A | 285.3 |
| INVx8_ASAP7_75t_SL | ff | Y | 320 | A | 378.1 |
| INVx8_ASAP7_75t_SL | ss | Y | 320 | A | 189 |
| BUFx4f_ASAP7_75t_SL | tt | Y | 320 | A | 182.3 |
| BUFx4f_ASAP7_75t_SL | ff | Y | 320 | A | 246.5 |
| BUFx4f_ASAP7_75t_SL | ss | Y | 320 | A | 120.9 |
| AOI22xp5_ASAP7_75t_SL | tt | Y | 320 | A1 | 20.65 |
| AOI22xp5_ASAP7_75t_SL | ff | Y | 320 | A1 | 28.58 |
| AOI22xp5_ASAP7_75t_SL | ss | Y | 320 | A1 | 12.88 |
| XOR2xp5_ASAP7_75t_SL | tt | Y | 320 | A | 21.67 |
| XOR2xp5_ASAP7_75t_SL | ff | Y | 320 | A | 30.08 |
| XOR2xp5_ASAP7_75t_SL | ss | Y | 320 | A | 13.42 |
| MAJIxp5_ASAP7_75t_SL | tt | Y | 320 | A | 20.36 |
| MAJIxp5_ASAP7_75t_SL | ff | Y | 320 | A | 28.07 |
| MAJIxp5_ASAP7_75t_SL | ss | Y | 320 | A | 12.81 |
| FAx1_ASAP7_75t_SL | tt | CON | 320 | A | 19.58 |
| FAx1_ASAP7_75t_SL | tt | SN | 320 | A | 13.9 |
| FAx1_ASAP7_75t_SL | ff | CON | 320 | A | 27.1 |
| FAx1_ASAP7_75t_SL | ff | SN | 320 | A | 19.36 |
| FAx1_ASAP7_75t_SL | ss | CON | 320 | A | 12.1 |
| FAx1_ASAP7_75t_SL | ss | SN | 320 | A | 8.489 |
| DFFLQNx1_ASAP7_75t_SL | tt | QN | 320 | CLK | 47.4 |
| DFFLQNx1_ASAP7_75t_SL | ff | QN | 320 | CLK | 65.26 |
| DFFLQNx1_ASAP7_75t_SL | ss | QN | 320 | CLK | 30.99 |
| DFFHQNx1_ASAP7_75t_SL | tt | QN | 320 | CLK | 47.42 |
| DFFHQNx1_ASAP7_75t_SL | ff | QN | 320 | CLK | 65.29 |
| DFFHQNx1_ASAP7_75t_SL | ss | QN | 320 | CLK | 31.02 |

## Outputs loaded apart

The tables of a multi-output cell are simulated with every output at the same load. Each state is also run with the other outputs unloaded and at the least of their own max_capacitance, at the middle index slew and the first load, where its delay and transition must lie within 5 % or 2 ps of the table, and at its own max_capacitance, where its transition must not exceed max_transition by more than that.

| cell | output | other outputs at (fF) | runs | runs that miss | limit runs over | worst table error |
|---|---|---|---|---|---|---|
| FAx1_ASAP7_75t_R | CON | 0 | 6 | 5 | 0 | +11 % (fall_transition of CON.B.A0CI1, 28.78 ps against 25.92 ps) |
| FAx1_ASAP7_75t_R | CON | 157 | 6 | 6 | 0 | -12 % (rise_transition of CON.B.A1CI0, 33.02 ps against 37.59 ps) |
| FAx1_ASAP7_75t_R | SN | 0 | 12 | 6 | 0 | -22 % (cell_fall of SN.CI.A1B0, 36.87 ps against 47.35 ps) |
| FAx1_ASAP7_75t_R | SN | 229.1 | 12 | 7 | 0 | +4164 % (cell_fall of SN.A.B0CI1, 1972 ps against 46.25 ps) |
| FAx1_ASAP7_75t_R | CON | 0 | 6 | 3 | 0 | +12 % (fall_transition of CON.A.B0CI1, 23.87 ps against 21.26 ps) |
| FAx1_ASAP7_75t_R | CON | 15.48 | 6 | 6 | 0 | -13 % (rise_transition of CON.B.A1CI0, 25.93 ps against 29.86 ps) |
| FAx1_ASAP7_75t_R | SN | 0 | 12 | 6 | 0 | -21 % (cell_fall of SN.CI.A1B0, 27.45 ps against 34.8 ps) |
| FAx1_ASAP7_75t_R | SN | 22.08 | 12 | 6 | 0 | +386 % (cell_fall of SN.A.B0CI1, 162.1 ps against 33.39 ps) |
| FAx1_ASAP7_75t_R | CON | 0 | 6 | 6 | 0 | +11 % (fall_transition of CON.B.A0CI1, 39.35 ps against 35.43 ps) |
| FAx1_ASAP7_75t_R | CON | 93.73 | 6 | 6 | 0 | -12 % (rise_transition of CON.A.B0CI1, 50.8 ps against 57.95 ps) |
| FAx1_ASAP7_75t_R | SN | 0 | 12 | 6 | 0 | -25 % (cell_fall of SN.CI.A0B1, 52.81 ps against 70.03 ps) |
| FAx1_ASAP7_75t_R | SN | 138.2 | 12 | 10 | 0 | +2989 % (cell_fall of SN.A.B0CI1, 2084 ps against 67.47 ps) |
| FAx1_ASAP7_75t_L | CON | 0 | 6 | 2 | 0 | +10 % (fall_transition of CON.A.B0CI1, 26.82 ps against 24.39 ps) |
| FAx1_ASAP7_75t_L | CON | 190.2 | 6 | 6 | 0 | -14 % (rise_transition of CON.B.A1CI0, 30.11 ps against 35.13 ps) |
| FAx1_ASAP7_75t_L | SN | 0 | 12 | 6 | 0 | -22 % (cell_fall of SN.CI.A1B0, 28.59 ps against 36.72 ps) |
| FAx1_ASAP7_75t_L | SN | 275 | 12 | 6 | 0 | +4942 % (cell_fall of SN.A.B0CI1, 1788 ps against 35.47 ps) |
| FAx1_ASAP7_75t_L | CON | 0 | 6 | 1 | 0 | +10 % (fall_transition of CON.A.B0CI1, 23.04 ps against 20.94 ps) |
| FAx1_ASAP7_75t_L | CON | 273 | 6 | 6 | 0 | -15 % (rise_transition of CON.B.A1CI0, 24.48 ps against 28.9 ps) |
| FAx1_ASAP7_75t_L | SN | 0 | 12 | 6 | 0 | -21 % (cell_rise of SN.CI.A0B1, 20.59 ps against 26.05 ps) |
| FAx1_ASAP7_75t_L | SN | 390.3 | 12 | 6 | 0 | +6404 % (cell_rise of SN.A.B1CI0, 1538 ps against 23.65 ps) |
| FAx1_ASAP7_75t_L | CON | 0 | 6 | 6 | 0 | +9 % (fall_transition of CON.B.A0CI1, 34.45 ps against 31.47 ps) |
| FAx1_ASAP7_75t_L | CON | 118.4 | 6 | 6 | 0 | -11 % (rise_transition of CON.B.A1CI0, 44.33 ps against 49.95 ps) |
| FAx1_ASAP7_75t_L | SN | 0 | 12 | 6 | 0 | -24 % (cell_fall of SN.CI.A0B1, 40.1 ps against 52.55 ps) |
| FAx1_ASAP7_75t_L | SN | 173.3 | 12 | 6 | 0 | +3628 % (cell_fall of SN.A.B0CI1, 1863 ps against 49.98 ps) |
| FAx1_ASAP7_75t_SL | CON | 0 | 6 | 0 | 0 | +8 % (fall_transition of CON.A.B0CI1, 26.67 ps against 24.8 ps) |
| FAx1_ASAP7_75t_SL | CON | 218.6 | 6 | 6 | 0 | -14 % (rise_transition of CON.A.B1CI0, 28.4 ps against 32.87 ps) |
| FAx1_ASAP7_75t_SL | SN | 0 | 12 | 6 | 0 | -21 % (cell_rise of SN.CI.A0B1, 21.95 ps against 27.91 ps) |
| FAx1_ASAP7_75t_SL | SN | 313.7 | 12 | 6 | 0 | +5723 % (cell_rise of SN.A.B1CI0, 1499 ps against 25.75 ps) |
| FAx1_ASAP7_75t_SL | CON | 0 | 6 | 0 | 0 | +6 % (fall_transition of CON.A.B0CI1, 23.78 ps against 22.45 ps) |
| FAx1_ASAP7_75t_SL | CON | 302.5 | 6 | 6 | 0 | -15 % (rise_transition of CON.B.A1CI0, 24.47 ps against 28.9 ps) |
| FAx1_ASAP7_75t_SL | SN | 0 | 12 | 6 | 0 | -21 % (cell_rise of SN.B.A0CI1, 15.58 ps against 19.74 ps) |
| FAx1_ASAP7_75t_SL | SN | 429.3 | 12 | 6 | 0 | +7738 % (cell_rise of SN.B.A0CI1, 1547 ps against 19.74 ps) |
| FAx1_ASAP7_75t_SL | CON | 0 | 6 | 2 | 0 | +7 % (fall_transition of CON.A.B0CI1, 33.06 ps against 30.87 ps) |
| FAx1_ASAP7_75t_SL | CON | 140.5 | 6 | 6 | 0 | -13 % (rise_transition of CON.B.A0CI1, 41.22 ps against 47.58 ps) |
| FAx1_ASAP7_75t_SL | SN | 0 | 12 | 6 | 0 | -23 % (cell_fall of SN.CI.A0B1, 32.56 ps against 42.33 ps) |
| FAx1_ASAP7_75t_SL | SN | 204.8 | 12 | 6 | 0 | +4211 % (cell_fall of SN.A.B0CI1, 1715 ps against 39.79 ps) |

FAx1's SN output is gated directly by the CON net, so SN's delay depends on the load on CON. An NLDM table of SN is indexed by SN's own load, and ours are simulated with CON at the same load, so it cannot hold that dependence. The SN runs measure it:

- FAx1_ASAP7_75t_L: SN's worst error is +3628 % (cell_fall of SN.A.B0CI1, 1863 ps against 49.98 ps) with CON at 173.3 fF, and -24 % (cell_fall of SN.CI.A0B1, 40.1 ps against 52.55 ps) with CON unloaded.
- FAx1_ASAP7_75t_R: SN's worst error is +2989 % (cell_fall of SN.A.B0CI1, 2084 ps against 67.47 ps) with CON at 138.2 fF, and -25 % (cell_fall of SN.CI.A0B1, 52.81 ps against 70.03 ps) with CON unloaded.
- FAx1_ASAP7_75t_SL: SN's worst error is +4211 % (cell_fall of SN.A.B0CI1, 1715 ps against 39.79 ps) with CON at 204.8 fF, and -23 % (cell_fall of SN.CI.A0B1, 32.56 ps against 42.33 ps) with CON unloaded.

NLDM can hold the dependence only through timing groups of SN related to the CON output, and OpenSTA reads such a group with a warning (Warning 1212, timing group from output port). FAx1 is therefore left out of the library while its SN runs miss.

## OpenSTA

OpenSTA 3.1.0 takes the slew at a cell output as the largest over every timing arc into the pin, including `when` groups that case analysis disables (`report_edges` lists them as disabled by constant) and, with the side input held by `set_case_analysis` on a port, the arcs from that pin looked up at a slew of zero. The delay still comes from the enabled arc only. Removing the unconditional groups does not change it, and tying the side input in the netlist drops only the side pin's arcs. `sta/slew_merge.tcl` and `sta/slew_merge.v` show it on one XOR2 with made-up tables (`tests/test_slew_merge.py`).

The stages of the timed paths below are those whose OpenSTA output slew differs from ngspice's by more than 25 %. Where OpenSTA is higher, the cell has other `when` groups from the same pin and the merging above is the likely cause. Where it is lower, the stage is driven by a slow real edge whose shape differs from the driver waveform at the same 10 % to 90 % slew. The path delays are judged in `paths.md`.

| path | input edge | instance | cell | slew OpenSTA (ps) | slew ngspice (ps) | difference |
|---|---|---|---|---|---|---|
| p8 | fall | u2 | XOR2xp5_ASAP7_75t_SL | 10.84 | 7.31 | +48 % |
| p9 | rise | u2 | XOR2xp5_ASAP7_75t_SL | 23.12 | 14.34 | +61 % |
| p9 | fall | u2 | XOR2xp5_ASAP7_75t_SL | 18.85 | 8.25 | +129 % |
| p9 | fall | u3 | AOI22xp5_ASAP7_75t_L | 24.41 | 19.30 | +26 % |
| p10 | fall | u2 | AOI22xp5_ASAP7_75t_L | 20.81 | 14.55 | +43 % |
| fan_BUFx4f_R_BUFx4f_R_143 | rise | u2 | BUFx4f_ASAP7_75t_R | 16.49 | 22.79 | -28 % |
| fan_BUFx4f_R_BUFx4f_R_143 | fall | u2 | BUFx4f_ASAP7_75t_R | 14.29 | 19.43 | -26 % |
| fan_BUFx4f_R_BUFx4f_R_144 | rise | u2 | BUFx4f_ASAP7_75t_R | 16.55 | 22.94 | -28 % |
| fan_BUFx4f_R_BUFx4f_R_144 | fall | u2 | BUFx4f_ASAP7_75t_R | 14.33 | 19.50 | -26 % |
| fan_BUFx4f_R_BUFx4f_R_145 | rise | u2 | BUFx4f_ASAP7_75t_R | 16.60 | 22.93 | -28 % |
| fan_BUFx4f_R_BUFx4f_R_145 | fall | u2 | BUFx4f_ASAP7_75t_R | 14.37 | 19.66 | -27 % |
| chain_R | rise | u3 | XOR2xp5_ASAP7_75t_R | 16.18 | 8.76 | +85 % |
| chain_R | fall | u2 | AOI22xp5_ASAP7_75t_R | 26.40 | 20.73 | +27 % |
| chain_R | fall | u3 | XOR2xp5_ASAP7_75t_R | 22.57 | 16.00 | +41 % |
| chain_L | rise | u4 | XOR2xp5_ASAP7_75t_L | 19.87 | 14.24 | +40 % |
| chain_L | fall | u4 | XOR2xp5_ASAP7_75t_L | 14.71 | 7.71 | +91 % |
| chain_SL | rise | u4 | XOR2xp5_ASAP7_75t_SL | 18.66 | 13.18 | +42 % |
| chain_SL | fall | u4 | XOR2xp5_ASAP7_75t_SL | 14.44 | 7.29 | +98 % |

`report_check_types -violators` leaves out a max_capacitance violation whose slack is under one unit of capacitance, which the full report marks VIOLATED. On the over-limit net of the timed paths (AOI22xp5_L driving five INVx8_R) a trial with smaller pin capacitances gave 19.29 fF against 18.36 fF, VIOLATED in the full report and absent from the `-violators` form, so `sta/paths.tcl` reads the full report. `sta/violators.tcl` shows it (`tests/test_sta_violators.py`).
