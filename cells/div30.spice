.subckt div30 ck arm fref_r fdiv vdd vss
* PRESET SYNCHRONISER
xm1 ckb ck vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                                  ; inverted clock for the static flops, 4 um so it trails ck by little at ss
xm2 ckb ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; inverted clock for the static flops, 4 um so it trails ck by little at ss
xfb1 fref_r ckb bm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                            ; master input gate, 1 um for the 133 ps half cycle at ss
xfb2 fref_r ck bm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; master input gate, 1 um for the 133 ps half cycle at ss
xfb3 bmb bm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; master inverter
xfb4 bmb bm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                               ; master inverter
xfb5 bm1 bmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfb6 bm ckb bm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfb7 bm ck bm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                              ; weak keeper
xfb8 bm2 bmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfb9 bmb ck bs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; slave input gate, 1 um for the 133 ps half cycle at ss
xfb10 bmb ckb bs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                              ; slave input gate, 1 um for the 133 ps half cycle at ss
xfb11 b bs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; slave inverter drives the load gate
xfb12 b bs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; slave inverter drives the load gate
xfb13 bs1 b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfb14 bs ck bs1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfb15 bs ckb bs2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfb16 bs2 b vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfc1 b ckb cm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; master input gate, 1 um for the 133 ps half cycle at ss
xfc2 b ck cm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; master input gate, 1 um for the 133 ps half cycle at ss
xfc3 cmb cm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; master inverter
xfc4 cmb cm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                               ; master inverter
xfc5 cm1 cmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfc6 cm ckb cm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfc7 cm ck cm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                              ; weak keeper
xfc8 cm2 cmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfc9 cmb ck cs vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; slave input gate, 1 um for the 133 ps half cycle at ss
xfc10 cmb ckb cs vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                              ; slave input gate, 1 um for the 133 ps half cycle at ss
xfc11 c cs vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; slave inverter drives the load gate
xfc12 c cs vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; slave inverter drives the load gate
xfc13 cs1 c vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfc14 cs ck cs1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfc15 cs ckb cs2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfc16 cs2 c vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfd1 c ckb dm vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; master input gate, 1 um for the 133 ps half cycle at ss
xfd2 c ck dm vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; master input gate, 1 um for the 133 ps half cycle at ss
xfd3 dmb dm vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; master inverter
xfd4 dmb dm vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                               ; master inverter
xfd5 dm1 dmb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfd6 dm ckb dm1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfd7 dm ck dm2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                              ; weak keeper
xfd8 dm2 dmb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfd9 dmb ck ds vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; slave input gate, 1 um for the 133 ps half cycle at ss
xfd10 dmb ckb ds vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                              ; slave input gate, 1 um for the 133 ps half cycle at ss
xfd11 d ds vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; slave inverter drives the load gate
xfd12 d ds vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; slave inverter drives the load gate
xfd13 ds1 d vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfd14 ds ck ds1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfd15 ds ckb ds2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfd16 ds2 d vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xm30 db d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; inverse for the load gate
xm31 db d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                 ; inverse for the load gate
* LOAD PULSE
* The load lasts two cycles, so the second preset edge has a whole cycle of setup.
xm3 startb b vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; nand3, a whole cycle to settle
xm4 startb db vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; nand3
xm5 startb armed vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                            ; nand3
xm6 startb b n3a vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; three in series
xm7 n3a db n3b vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; three in series
xm8 n3b armed vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; three in series
xla ul startb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; two PMOS in series
xlc xl ck ul vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                    ; as the data PMOS
xld xl startb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; single NMOS
xlf yl ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                   ; precharge a stage 3 twice the usual size
xlg yl xl wl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                    ; evaluate a stage 3 twice the usual size
xlh wl ck vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                   ; as the evaluate NMOS
xli load yl vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                                 ; drives the preset lines within half a cycle
xlj load ck zl vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; as the output PMOS
xlk zl yl vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                   ; as the output PMOS
xm11 loadb load vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                           ; weak, so loadb releases after the preset-high flops have evaluated
xm12 loadb load vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                             ; strong, asserts the preset within a few ps
* COUNTER
* Fifteen inverting stages in a ring divide by 30. The preset state q0..q14 = 010101010010101 was
* set from the first fdiv edge in the tt testbench, two cycles on from what the ring alone predicts.
* FLOP 0, PRESET LOW
xc0a t0 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc0b u0 q14 t0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                               ; as the preset PMOS
xc0c x0 ck u0 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc0d x0 q14 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; single NMOS, 0.5 um is enough
xc0e x0 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; preset pull-down, as the data NMOS
xc0f y0 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc0g y0 x0 w0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc0h w0 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc0i q0 y0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc0j q0 ck z0 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc0k z0 y0 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 1, PRESET HIGH
xc1a u1 q0 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; two PMOS in series with the clock PMOS
xc1b u1 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; preset pull-up, as the data PMOS
xc1c x1 ck u1 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the data PMOS
xc1d x1 q0 v1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; two NMOS in series, twice the single width
xc1e v1 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the data NMOS
xc1f y1 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc1g y1 x1 w1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc1h w1 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc1i q1 y1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc1j q1 ck z1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc1k z1 y1 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 2, PRESET LOW
xc2a t2 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc2b u2 q1 t2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc2c x2 ck u2 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc2d x2 q1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; single NMOS, 0.5 um is enough
xc2e x2 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; preset pull-down, as the data NMOS
xc2f y2 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc2g y2 x2 w2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc2h w2 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc2i q2 y2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc2j q2 ck z2 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc2k z2 y2 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 3, PRESET HIGH
xc3a u3 q2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; two PMOS in series with the clock PMOS
xc3b u3 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; preset pull-up, as the data PMOS
xc3c x3 ck u3 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the data PMOS
xc3d x3 q2 v3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; two NMOS in series, twice the single width
xc3e v3 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the data NMOS
xc3f y3 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc3g y3 x3 w3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc3h w3 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc3i q3 y3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc3j q3 ck z3 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc3k z3 y3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 4, PRESET LOW
xc4a t4 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc4b u4 q3 t4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc4c x4 ck u4 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc4d x4 q3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; single NMOS, 0.5 um is enough
xc4e x4 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; preset pull-down, as the data NMOS
xc4f y4 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc4g y4 x4 w4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc4h w4 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc4i q4 y4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc4j q4 ck z4 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc4k z4 y4 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 5, PRESET HIGH
xc5a u5 q4 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; two PMOS in series with the clock PMOS
xc5b u5 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; preset pull-up, as the data PMOS
xc5c x5 ck u5 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the data PMOS
xc5d x5 q4 v5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; two NMOS in series, twice the single width
xc5e v5 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the data NMOS
xc5f y5 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc5g y5 x5 w5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc5h w5 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc5i q5 y5 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc5j q5 ck z5 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc5k z5 y5 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 6, PRESET LOW
xc6a t6 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc6b u6 q5 t6 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc6c x6 ck u6 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc6d x6 q5 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; single NMOS, 0.5 um is enough
xc6e x6 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; preset pull-down, as the data NMOS
xc6f y6 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc6g y6 x6 w6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc6h w6 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc6i q6 y6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc6j q6 ck z6 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc6k z6 y6 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 7, PRESET HIGH
xc7a u7 q6 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; two PMOS in series with the clock PMOS
xc7b u7 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; preset pull-up, as the data PMOS
xc7c x7 ck u7 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the data PMOS
xc7d x7 q6 v7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; two NMOS in series, twice the single width
xc7e v7 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the data NMOS
xc7f y7 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc7g y7 x7 w7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc7h w7 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc7i q7 y7 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc7j q7 ck z7 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc7k z7 y7 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 8, PRESET LOW
xc8a t8 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc8b u8 q7 t8 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc8c x8 ck u8 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc8d x8 q7 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; single NMOS, 0.5 um is enough
xc8e x8 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; preset pull-down, as the data NMOS
xc8f y8 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc8g y8 x8 w8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc8h w8 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc8i q8 y8 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc8j q8 ck z8 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc8k z8 y8 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 9, PRESET LOW
xc9a t9 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc9b u9 q8 t9 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc9c x9 ck u9 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                                 ; as the preset PMOS
xc9d x9 q8 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                                ; single NMOS, 0.5 um is enough
xc9e x9 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                              ; preset pull-down, as the data NMOS
xc9f y9 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; precharge within the low phase
xc9g y9 x9 w9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; evaluate within the high phase
xc9h w9 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the evaluate NMOS
xc9i q9 y9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; drives the next flop
xc9j q9 ck z9 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                   ; as the output PMOS
xc9k z9 y9 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; as the output PMOS
* FLOP 10, PRESET HIGH
xc10a u10 q9 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; two PMOS in series with the clock PMOS
xc10b u10 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; preset pull-up, as the data PMOS
xc10c x10 ck u10 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the data PMOS
xc10d x10 q9 v10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; two NMOS in series, twice the single width
xc10e v10 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; as the data NMOS
xc10f y10 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; precharge within the low phase
xc10g y10 x10 w10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; evaluate within the high phase
xc10h w10 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the evaluate NMOS
xc10i q10 y10 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; drives the next flop
xc10j q10 ck z10 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the output PMOS
xc10k z10 y10 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the output PMOS
* FLOP 11, PRESET LOW
xc11a t11 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                            ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc11b u11 q10 t11 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                             ; as the preset PMOS
xc11c x11 ck u11 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; as the preset PMOS
xc11d x11 q10 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; single NMOS, 0.5 um is enough
xc11e x11 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                            ; preset pull-down, as the data NMOS
xc11f y11 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; precharge within the low phase
xc11g y11 x11 w11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; evaluate within the high phase
xc11h w11 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the evaluate NMOS
xc11i q11 y11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; drives the next flop
xc11j q11 ck z11 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the output PMOS
xc11k z11 y11 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the output PMOS
* FLOP 12, PRESET HIGH
xc12a u12 q11 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; two PMOS in series with the clock PMOS
xc12b u12 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; preset pull-up, as the data PMOS
xc12c x12 ck u12 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the data PMOS
xc12d x12 q11 v12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; two NMOS in series, twice the single width
xc12e v12 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; as the data NMOS
xc12f y12 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; precharge within the low phase
xc12g y12 x12 w12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; evaluate within the high phase
xc12h w12 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the evaluate NMOS
xc12i q12 y12 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; drives the next flop
xc12j q12 ck z12 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the output PMOS
xc12k z12 y12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the output PMOS
* FLOP 13, PRESET LOW
xc13a t13 load vdd vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                            ; three PMOS in series, 1.5 um for the 133 ps low phase at ss
xc13b u13 q12 t13 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                             ; as the preset PMOS
xc13c x13 ck u13 vdd sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u                              ; as the preset PMOS
xc13d x13 q12 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                             ; single NMOS, 0.5 um is enough
xc13e x13 load vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u                            ; preset pull-down, as the data NMOS
xc13f y13 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; precharge within the low phase
xc13g y13 x13 w13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; evaluate within the high phase
xc13h w13 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the evaluate NMOS
xc13i q13 y13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; drives the next flop
xc13j q13 ck z13 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the output PMOS
xc13k z13 y13 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the output PMOS
* FLOP 14, PRESET HIGH
xc14a u14 q13 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; two PMOS in series with the clock PMOS
xc14b u14 loadb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; preset pull-up, as the data PMOS
xc14c x14 ck u14 vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the data PMOS
xc14d x14 q13 v14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; two NMOS in series, twice the single width
xc14e v14 loadb vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; as the data NMOS
xc14f y14 ck vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; precharge within the low phase
xc14g y14 x14 w14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; evaluate within the high phase
xc14h w14 ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the evaluate NMOS
xc14i q14 y14 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; drives the next flop
xc14j q14 ck z14 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; as the output PMOS
xc14k z14 y14 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; as the output PMOS
* OUTPUT FLOP
* fdiv is q14 retimed by a static flop outside the ring, because a TSPC output dips in every
* cycle that it stays high and a static flop inside the ring was too slow at ss.
xfo17 ck14b ck vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                            ; own inverted clock, so the gates open with ck and not 40 ps later at ss
xfo18 ck14b ck vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                            ; own inverted clock
xfo1 q14 ck14b om vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                             ; master input gate, 1 um to settle om within the low phase at ss
xfo2 q14 ck om vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; master input gate, as the NMOS
xfo3 omb om vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                 ; master inverter
xfo4 omb om vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; master inverter
xfo5 om1 omb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfo6 om ck14b om1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfo7 om ck om2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                              ; weak keeper
xfo8 om2 omb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfo9 omb ck os vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; slave input gate
xfo10 omb ck14b os vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                ; slave input gate
xfo11 fdiv os vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                               ; drives 20 fF of wire and the TDC input
xfo12 fdiv os vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                               ; as the slave PMOS
xfo13 os1 fdiv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                          ; weak keeper
xfo14 os ck os1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; weak keeper
xfo15 os ck14b os2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; weak keeper
xfo16 os2 fdiv vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                          ; weak keeper
* ARM CONTROL
* Slow logic from the kit. en is set on the first FREF falling edge with arm high and done on the next,
* so armed spans exactly one FREF rising edge.
xslow slowck b vdd vss sg13g2_inv_1
xen en en_n slowck vdd arm vdd vss sg13g2_dfrbp_1
xdone done done_n slowck en arm vdd vss sg13g2_dfrbp_1
xarmed armed en done_n vdd vss sg13g2_and2_1
.ends div30
