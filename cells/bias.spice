.subckt bias iout0 iout1 iout2 iout3 iout4 iout5 pd vdd vss
* CORE
xm1 n1 n1 vss vss sg13_lv_nmos w=8u l=1u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u                                     ; diode side
xm2 n2 n1 source vss sg13_lv_nmos w=32u l=1u ng=16 as=6.68p ad=6.08p ps=42.68u pd=38.08u                               ; four times xm1
xr1 source vss vss rppd w=1u l=15.5u b=0 ; 20 uA at tt
xm3 n1 n2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                                    ; 20 uA
xm4 n2 n2 vdd vdd sg13_lv_pmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                                    ; 20 uA, diode
* OUTPUTS
xm10 iout0 n2 vdd vdd sg13_lv_pmos w=8u l=0.5u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u                                  ; 40 uA of the DCO tail
xm45 iout0 fold vdd vdd sg13_lv_pmos w=12.6u l=0.5u ng=6 as=3.024p ad=2.394p ps=19.68u pd=14.88u                          ; 63 uA from the VGS over R share keeps the pair under 1.65 V at ss, 1.26 V, 125 C with fast passives
xm11 iout1 n2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u                                ; 100 uA
xm12 iout2 n2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=50 as=19.6p ad=19p ps=123.6u pd=119u                               ; 500 uA
xm13 iout3 n2 vdd vdd sg13_lv_pmos w=100u l=0.5u ng=50 as=19.6p ad=19p ps=123.6u pd=119u                               ; 500 uA
xm14 iout4 n2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u                                ; 100 uA
xm15 iout5 n2 vdd vdd sg13_lv_pmos w=20u l=0.5u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u                                ; 100 uA
* VGS OVER R
* The DCO tail takes two thirds of its current from here. This share falls with temperature and
* hardly moves between ss with wcs resistors and ff with bcs, so the tail keeps its start-up margin
* at ss and its swing inside the device rating at ff with 1.26 V and 125 C.
xm40 amp n2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; 10 uA copy of the core
xm41 amp ref vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u                                    ; weak inversion, so its VGS falls with temperature
xm42 fold amp vss vss sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                ; turns the error at amp around for the PMOS mirror
xm43 fold fold vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                               ; diode, one fifth of the resistor current
xm44 ref fold vdd vdd sg13_lv_pmos w=10u l=0.5u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u                                 ; 50 uA into xr2
xr2 ref vss vss rppd w=1u l=22.5u b=0 ; 0.3 V at 50 uA at tt
* amp is the loop's only high-impedance node. xc2 sets the dominant pole there, and xr3 puts a zero
* near the unity-gain frequency to cancel the poles at ref and fold, which a larger cap alone would
* buy back only with a slower start-up.
xr3 amp comp vss rppd w=1u l=8u b=0             ; zero near unity gain
xc2 comp vss cap_cmim w=25u l=25u               ; dominant pole
* START-UP
xm20 run n2 vdd vdd sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                                  ; 10 uA copy once the core runs
xm21 run pdb vss vss sg13_lv_nmos w=0.15u l=10u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u                             ; weak sink, about 1 uA
xm22 mid run vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                            ; nor of run and pd
xm23 sense pd mid vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                           ; nor of run and pd
xm24 sense run vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                          ; nor of run and pd
xm25 sense pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                           ; nor of run and pd
xm26 n2 sense n1 vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                ; kick from n2 into n1
* POWER-DOWN
xm30 pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u                             ; local inverter
xm31 pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u                             ; local inverter
xm32 n2 pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; every mirror gate to vdd
xm33 n1 pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                  ; core gate to vss
xm46 amp pd vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                                 ; share off in power-down
xm47 fold pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                               ; share off in power-down
.ends bias
