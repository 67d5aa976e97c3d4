.subckt retime d ph0 ph1 ph2 ph3 fs0 fs1 fs2 fs3 sel0 sel1 vdd vss
* SAMPLING CLOCKS
* Six stages delay each phase by about the delay from a phase edge to fdiv in div30, less a quarter
* clock period, so the residual is centred at tt.
xd0ap sd0a ph0 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u             ; delay stage, long and narrow for fewer stages and little charge
xd0an sd0a ph0 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; delay stage, long and narrow for fewer stages and little charge
xd0bp sd0b sd0a vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd0bn sd0b sd0a vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0cp sd0c sd0b vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd0cn sd0c sd0b vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0dp sd0d sd0c vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd0dn sd0d sd0c vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd0ep sd0e sd0d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd0en sd0e sd0d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd0fp s0 sd0e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u                ; drives two flops
xd0fn s0 sd0e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; drives two flops
xd1ap sd1a ph1 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1an sd1a ph1 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1bp sd1b sd1a vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1bn sd1b sd1a vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1cp sd1c sd1b vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1cn sd1c sd1b vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1dp sd1d sd1c vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1dn sd1d sd1c vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd1ep sd1e sd1d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd1en sd1e sd1d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd1fp s1 sd1e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd1fn s1 sd1e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2ap sd2a ph2 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2an sd2a ph2 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2bp sd2b sd2a vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2bn sd2b sd2a vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2cp sd2c sd2b vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2cn sd2c sd2b vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2dp sd2d sd2c vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2dn sd2d sd2c vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd2ep sd2e sd2d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd2en sd2e sd2d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd2fp s2 sd2e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd2fn s2 sd2e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3ap sd3a ph3 vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3an sd3a ph3 vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3bp sd3b sd3a vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3bn sd3b sd3a vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3cp sd3c sd3b vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3cn sd3c sd3b vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3dp sd3d sd3c vdd vdd sg13_lv_pmos w=0.5u l=0.25u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3dn sd3d sd3c vss vss sg13_lv_nmos w=0.3u l=0.25u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
xd3ep sd3e sd3d vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xd3en sd3e sd3d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
xd3fp s3 sd3e vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xd3fn s3 sd3e vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
* FREF SAMPLES
* Flop k samples FREF on phase k, with phase k + 2 as its complement.
xa01n d s2 a0mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa01p d s0 a0mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa02p a0mstb a0mst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; master inverter
xa02n a0mstb a0mst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xa03p a0m1 a0mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa04p a0mst s2 a0m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa05n a0mst s0 a0m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa06n a0m2 a0mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa07n a0mstb s0 a0slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa07p a0mstb s2 a0slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa08p fs0 a0slv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; slave inverter
xa08n fs0 a0slv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; slave inverter
xa09p a0s1 fs0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; weak keeper
xa010p a0slv s0 a0s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa011n a0slv s2 a0s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa012n a0s2 fs0 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa11n d s3 a1mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa11p d s1 a1mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa12p a1mstb a1mst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; master inverter
xa12n a1mstb a1mst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xa13p a1m1 a1mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa14p a1mst s3 a1m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa15n a1mst s1 a1m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa16n a1m2 a1mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa17n a1mstb s1 a1slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa17p a1mstb s3 a1slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa18p fs1 a1slv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; slave inverter
xa18n fs1 a1slv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; slave inverter
xa19p a1s1 fs1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; weak keeper
xa110p a1slv s1 a1s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa111n a1slv s3 a1s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa112n a1s2 fs1 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa21n d s0 a2mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa21p d s2 a2mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa22p a2mstb a2mst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; master inverter
xa22n a2mstb a2mst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xa23p a2m1 a2mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa24p a2mst s0 a2m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa25n a2mst s2 a2m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa26n a2m2 a2mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa27n a2mstb s2 a2slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa27p a2mstb s0 a2slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa28p fs2 a2slv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; slave inverter
xa28n fs2 a2slv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; slave inverter
xa29p a2s1 fs2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; weak keeper
xa210p a2slv s2 a2s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa211n a2slv s0 a2s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa212n a2s2 fs2 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa31n d s1 a3mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa31p d s3 a3mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                 ; master gate, open while the clock is low
xa32p a3mstb a3mst vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u           ; master inverter
xa32n a3mstb a3mst vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xa33p a3m1 a3mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa34p a3mst s1 a3m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa35n a3mst s3 a3m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
xa36n a3m2 a3mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xa37n a3mstb s3 a3slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa37p a3mstb s1 a3slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u            ; slave gate, open while the clock is high
xa38p fs3 a3slv vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; slave inverter
xa38n fs3 a3slv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; slave inverter
xa39p a3s1 fs3 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u           ; weak keeper
xa310p a3slv s3 a3s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa311n a3slv s1 a3s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xa312n a3s2 fs3 vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u          ; weak keeper
* WHICH CAUGHT FREF FIRST
* Flop k takes sample k - 1 when sample k rises. It is low only when sample k came first, because a
* sample that is not first rises half a clock period after the one before it.
xk1p fs1n fs1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; complement clock of the select flop
xk1n fs1n fs1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; complement clock of the select flop
xc11n fs0 fs1n c1mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; master gate, open while the clock is low
xc11p fs0 fs1 c1mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; master gate, open while the clock is low
xc12p c1mstb c1mst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xc12n c1mstb c1mst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; master inverter
xc13p c1m1 c1mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc14p c1mst fs1n c1m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc15n c1mst fs1 c1m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xc16n c1m2 c1mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc17n c1mstb fs1 c1slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; slave gate, open while the clock is high
xc17p c1mstb fs1n c1slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; slave gate, open while the clock is high
xc18p first1n c1slv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; slave inverter
xc18n first1n c1slv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; slave inverter
xc19p c1s1 first1n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak keeper
xc110p c1slv fs1 c1s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc111n c1slv fs1n c1s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak keeper
xc112n c1s2 first1n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; weak keeper
xk2p fs2n fs2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; complement clock of the select flop
xk2n fs2n fs2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; complement clock of the select flop
xc21n fs1 fs2n c2mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; master gate, open while the clock is low
xc21p fs1 fs2 c2mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; master gate, open while the clock is low
xc22p c2mstb c2mst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xc22n c2mstb c2mst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; master inverter
xc23p c2m1 c2mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc24p c2mst fs2n c2m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc25n c2mst fs2 c2m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xc26n c2m2 c2mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc27n c2mstb fs2 c2slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; slave gate, open while the clock is high
xc27p c2mstb fs2n c2slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; slave gate, open while the clock is high
xc28p first2n c2slv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; slave inverter
xc28n first2n c2slv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; slave inverter
xc29p c2s1 first2n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak keeper
xc210p c2slv fs2 c2s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc211n c2slv fs2n c2s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak keeper
xc212n c2s2 first2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; weak keeper
xk3p fs3n fs3 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u                ; complement clock of the select flop
xk3n fs3n fs3 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u              ; complement clock of the select flop
xc31n fs2 fs3n c3mst vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             ; master gate, open while the clock is low
xc31p fs2 fs3 c3mst vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; master gate, open while the clock is low
xc32p c3mstb c3mst vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; master inverter
xc32n c3mstb c3mst vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         ; master inverter
xc33p c3m1 c3mstb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc34p c3mst fs3n c3m1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc35n c3mst fs3 c3m2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u         ; weak keeper
xc36n c3m2 c3mstb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc37n c3mstb fs3 c3slv vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; slave gate, open while the clock is high
xc37p c3mstb fs3n c3slv vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; slave gate, open while the clock is high
xc38p first3n c3slv vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          ; slave inverter
xc38n first3n c3slv vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        ; slave inverter
xc39p c3s1 first3n vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak keeper
xc310p c3slv fs3 c3s1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u        ; weak keeper
xc311n c3slv fs3n c3s2 vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u       ; weak keeper
xc312n c3s2 first3n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u      ; weak keeper
xe0ip first2 first2n vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u      ; high when sample 2 came first, for the odd code
xe0in first2 first2n vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u     ; high when sample 2 came first, for the odd code
xe01p e0u first1n vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             ; odd code: sample 3 first, or sample 1 first and 2 not, so two adjacent lows name the later
xe02p sel0 first2 e0u vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
xe05p sel0 first3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe03n sel0 first1n e0t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe06n sel0 first2 e0t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe04n e0t first3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe11p sel1 first2n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           ; code 2 or 3
xe12p sel1 first3n vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe13n sel1 first2n e1t vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
xe14n e1t first3n vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends retime
