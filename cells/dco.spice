.subckt dco outp outn pvt0 pvt1 pvt2 pvt3 pvt4 acq0 acq1 acq2 acq3 acq4 trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 itail vdd vss
* TAIL
xmb itail itail vss vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u                ; diode for 100 uA, 0.5 um for mirror accuracy
xmt tail itail vss vss sg13_lv_nmos w=144u l=0.5u ng=72 as=27.98p ad=27.36p ps=176.1u pd=171.4u          ; 36 x the diode, 3.6 mA for a start-up margin of 3 at ss with the bank pull-ups
* CROSS-COUPLED PAIR
xm1 outp outn tail vss sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190.4u               ; gm near 19 mS at 1.8 mA for a start-up margin of 3 at ss
xm2 outn outp tail vss sg13_lv_nmos w=160u l=0.13u ng=80 as=31p ad=30.4p ps=195u pd=190.4u               ; matches xm1
* PVT BANK
* LOCAL BUFFERS
* The three large bits drive their switch gates from a local buffer, so the gate edge does not wait
* on the port's standard-cell driver.
xbn2a pvti2 pvt2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u            ; first stage of the bit's local buffer
xbp2a pvti2 pvt2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; twice the NMOS
xbn2b pvtg2 pvti2 vss vss sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u           ; 3 x the first stage
xbp2b pvtg2 pvti2 vdd vdd sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u             ; twice the NMOS
xbn3a pvti3 pvt3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u              ; first stage of the bit's local buffer
xbp3a pvti3 pvt3 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; twice the NMOS
xbn3b pvtg3 pvti3 vss vss sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u             ; 3 x the first stage
xbp3b pvtg3 pvti3 vdd vdd sg13_lv_pmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u           ; twice the NMOS
xbn4a pvti4 pvt4 vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u              ; first stage of the bit's local buffer
xbp4a pvti4 pvt4 vdd vdd sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u              ; twice the NMOS
xbn4b pvtg4 pvti4 vss vss sg13_lv_nmos w=6u l=0.13u ng=1 as=2.04p ad=2.04p ps=12.68u pd=12.68u           ; drives the switch gate in about 0.2 ns; the port's driver alone took 2 ns
xbp4b pvtg4 pvti4 vdd vdd sg13_lv_pmos w=12u l=0.13u ng=1 as=4.08p ad=4.08p ps=24.68u pd=24.68u          ; twice the NMOS
* PVT BITS
xcpvta0 outp pvta0 cap_cmim w=3.32u l=3.32u                                                              ; LSB near 40 MHz in series with the open switch
xcpvtb0 outn pvtb0 cap_cmim w=3.32u l=3.32u                                                              ; matches the outp side
xspvt0 pvta0 pvt0 pvtb0 vss sg13_lv_nmos w=19u l=0.13u ng=10 as=4.18p ad=3.61p ps=27.2u pd=22.8u         ; open-switch capacitance about half the MIM
xupvta0 pvta0 pvt0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; scaled with the bit's node capacitance
xdpvta0 pvta0 pvt0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u        ; scaled with the bit's node capacitance
xupvtb0 pvtb0 pvt0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xdpvtb0 pvtb0 pvt0 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u        ; matches the outp side
xcpvta1 outp pvta1 cap_cmim w=4.72u l=4.72u                                                              ; 2 x bit 0
xcpvtb1 outn pvtb1 cap_cmim w=4.72u l=4.72u                                                              ; matches the outp side
xspvt1 pvta1 pvt1 pvtb1 vss sg13_lv_nmos w=36.99u l=0.13u ng=18 as=7.647p ad=7.03p ps=48.55u pd=43.84u   ; about 2 x bit 0, 36.99 um for a finger on the 5 nm grid
xupvta1 pvta1 pvt1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u        ; scaled with the bit's node capacitance
xdpvta1 pvta1 pvt1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u        ; scaled with the bit's node capacitance
xupvtb1 pvtb1 pvt1 vdd vdd sg13_lv_pmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u        ; matches the outp side
xdpvtb1 pvtb1 pvt1 vss vss sg13_lv_nmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u        ; matches the outp side
xcpvta2 outp pvta2 cap_cmim w=6.7u l=6.7u                                                                ; 4 x bit 0
xcpvtb2 outn pvtb2 cap_cmim w=6.7u l=6.7u                                                                ; matches the outp side
xspvt2 pvta2 pvtg2 pvtb2 vss sg13_lv_nmos w=75.05u l=0.13u ng=38 as=14.84p ad=14.25p ps=93.99u pd=89.44u ; about 4 x bit 0, 75.05 um for a finger on the 5 nm grid
xupvta2 pvta2 pvtg2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u       ; scaled with the bit's node capacitance
xdpvta2 pvta2 pvtg2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       ; scaled with the bit's node capacitance
xupvtb2 pvtb2 pvtg2 vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u       ; matches the outp side
xdpvtb2 pvtb2 pvtg2 vss vss sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       ; matches the outp side
xcpvta3 outp pvta3 cap_cmim w=9.5u l=9.5u                                                                ; 8 x bit 0
xcpvtb3 outn pvtb3 cap_cmim w=9.5u l=9.5u                                                                ; matches the outp side
xspvt3 pvta3 pvtg3 pvtb3 vss sg13_lv_nmos w=150.1u l=0.13u ng=76 as=29.09p ad=28.5p ps=183.4u pd=178.9u  ; about 8 x bit 0, 150.1 um for a finger on the 5 nm grid
xupvta3 pvta3 pvtg3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       ; scaled with the bit's node capacitance
xdpvta3 pvta3 pvtg3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u       ; scaled with the bit's node capacitance
xupvtb3 pvtb3 pvtg3 vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u       ; matches the outp side
xdpvtb3 pvtb3 pvtg3 vss vss sg13_lv_nmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u       ; matches the outp side
xcpvta4 outp pvta4 cap_cmim w=13.45u l=13.45u                                                            ; 16 x bit 0
xcpvtb4 outn pvtb4 cap_cmim w=13.45u l=13.45u                                                            ; matches the outp side
xspvt4 pvta4 pvtg4 pvtb4 vss sg13_lv_nmos w=299.25u l=0.13u ng=150 as=57.41p ad=56.81p ps=360.6u pd=356u ; about 16 x bit 0, 299.25 um for a finger on the 5 nm grid
xupvta4 pvta4 pvtg4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u       ; pull-up settles the opened node within 8 ns at ss; stronger costs start-up margin
xdpvta4 pvta4 pvtg4 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u       ; pull-down lets the switch close within 8 ns; off while open, so it adds no loss
xupvtb4 pvtb4 pvtg4 vdd vdd sg13_lv_pmos w=1.6u l=0.13u ng=1 as=0.544p ad=0.544p ps=3.88u pd=3.88u       ; matches the outp side
xdpvtb4 pvtb4 pvtg4 vss vss sg13_lv_nmos w=3.2u l=0.13u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u       ; matches the outp side
* ACQ BANK
xcacqa0 outp acqa0 cap_cmim w=1.145u l=1.145u                                                            ; smallest MIM, 1.145 um for the kit's least MIM area
xcacqb0 outn acqb0 cap_cmim w=1.145u l=1.145u                                                            ; matches the outp side
xsacq0 acqa0 acq0 acqb0 vss sg13_lv_nmos w=8.6u l=0.13u ng=4 as=2.279p ad=1.634p ps=15.02u pd=10.12u     ; open-switch capacitance trims the step to about 3 MHz
xuacqa0 acqa0 acq0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; pull-up holds the open switch at vdd, settles within 3 ns
xdacqa0 acqa0 acq0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; holds the closed switch at vss
xuacqb0 acqb0 acq0 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xdacqb0 acqb0 acq0 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xcacqa1 outp acqa1 cap_cmim w=1.205u l=1.205u                                                            ; 1.10 x the old bit 1, which was 9 % short of twice bit 0 at every corner
xcacqb1 outn acqb1 cap_cmim w=1.205u l=1.205u                                                            ; matches the outp side
xsacq1 acqa1 acq1 acqb1 vss sg13_lv_nmos w=1.87u l=0.13u ng=1 as=0.636p ad=0.636p ps=4.42u pd=4.42u      ; scaled with its MIM
xuacqa1 acqa1 acq1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xdacqa1 acqa1 acq1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xuacqb1 acqb1 acq1 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xdacqb1 acqb1 acq1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xcacqa2 outp acqa2 cap_cmim w=1.625u l=1.625u                                                            ; weights sit 2 to 5 % under binary, so every transition stays below 10 tracking units at ss
xcacqb2 outn acqb2 cap_cmim w=1.625u l=1.625u                                                            ; matches the outp side
xsacq2 acqa2 acq2 acqb2 vss sg13_lv_nmos w=4.02u l=0.13u ng=2 as=1.367p ad=0.764p ps=9.4u pd=4.78u       ; scaled with its MIM
xuacqa2 acqa2 acq2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xdacqa2 acqa2 acq2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xuacqb2 acqb2 acq2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xdacqb2 acqb2 acq2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xcacqa3 outp acqa3 cap_cmim w=2.3u l=2.3u                                                                ; as bit 2
xcacqb3 outn acqb3 cap_cmim w=2.3u l=2.3u                                                                ; matches the outp side
xsacq3 acqa3 acq3 acqb3 vss sg13_lv_nmos w=8.54u l=0.13u ng=4 as=2.263p ad=1.623p ps=14.93u pd=10.06u    ; scaled with its MIM
xuacqa3 acqa3 acq3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xdacqa3 acqa3 acq3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xuacqb3 acqb3 acq3 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xdacqb3 acqb3 acq3 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xcacqa4 outp acqa4 cap_cmim w=3.265u l=3.265u                                                            ; 4.5 % under binary, the MSB transition being the widest at ss
xcacqb4 outn acqb4 cap_cmim w=3.265u l=3.265u                                                            ; matches the outp side
xsacq4 acqa4 acq4 acqb4 vss sg13_lv_nmos w=17.64u l=0.13u ng=8 as=4.013p ad=3.352p ps=25.69u pd=20.68u   ; scaled with its MIM, 2.205 um fingers on the 5 nm grid
xuacqa4 acqa4 acq4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; as bit 0
xdacqa4 acqa4 acq4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u        ; largest ACQ node
xuacqb4 acqb4 acq4 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u       ; matches the outp side
xdacqb4 acqb4 acq4 vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 as=0.068p ad=0.068p ps=1.08u pd=1.08u        ; matches the outp side
* TRK BANK
xcta0 outp trka0 cap_cmim w=1.145u l=1.145u                                                              ; smallest MIM, divides the varactor swing to under 1 MHz a unit, 1.145 um for the kit's least MIM area
xva0 trk0 trka0 trk0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; smallest device
xba0 trka0 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; gate on itail, not vss, keeps gate to drain under 1.65 V as the varactor gate swings above vdd
xctb0 outn trkb0 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb0 trk0 trkb0 trk0 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb0 trkb0 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta1 outp trka1 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva1 trk1 trka1 trk1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba1 trka1 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb1 outn trkb1 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb1 trk1 trkb1 trk1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb1 trkb1 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta2 outp trka2 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva2 trk2 trka2 trk2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba2 trka2 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb2 outn trkb2 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb2 trk2 trkb2 trk2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb2 trkb2 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta3 outp trka3 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva3 trk3 trka3 trk3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba3 trka3 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb3 outn trkb3 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb3 trk3 trkb3 trk3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb3 trkb3 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta4 outp trka4 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva4 trk4 trka4 trk4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba4 trka4 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb4 outn trkb4 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb4 trk4 trkb4 trk4 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb4 trkb4 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta5 outp trka5 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva5 trk5 trka5 trk5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba5 trka5 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb5 outn trkb5 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb5 trk5 trkb5 trk5 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb5 trkb5 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta6 outp trka6 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva6 trk6 trka6 trk6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba6 trka6 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb6 outn trkb6 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb6 trk6 trkb6 trk6 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb6 trkb6 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta7 outp trka7 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva7 trk7 trka7 trk7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba7 trka7 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb7 outn trkb7 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb7 trk7 trkb7 trk7 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb7 trkb7 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta8 outp trka8 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva8 trk8 trka8 trk8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba8 trka8 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb8 outn trkb8 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb8 trk8 trkb8 trk8 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb8 trkb8 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta9 outp trka9 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xva9 trk9 trka9 trk9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba9 trka9 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xctb9 outn trkb9 cap_cmim w=1.145u l=1.145u                                                              ; as trk unit 0
xvb9 trk9 trkb9 trk9 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb9 trkb9 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u          ; as trk unit 0
xcta10 outp trka10 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xva10 trk10 trka10 trk10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba10 trka10 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xctb10 outn trkb10 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xvb10 trk10 trkb10 trk10 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb10 trkb10 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xcta11 outp trka11 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xva11 trk11 trka11 trk11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba11 trka11 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xctb11 outn trkb11 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xvb11 trk11 trkb11 trk11 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb11 trkb11 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xcta12 outp trka12 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xva12 trk12 trka12 trk12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba12 trka12 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xctb12 outn trkb12 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xvb12 trk12 trkb12 trk12 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb12 trkb12 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xcta13 outp trka13 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xva13 trk13 trka13 trk13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba13 trka13 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xctb13 outn trkb13 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xvb13 trk13 trkb13 trk13 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb13 trkb13 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xcta14 outp trka14 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xva14 trk14 trka14 trk14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba14 trka14 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xctb14 outn trkb14 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xvb14 trk14 trkb14 trk14 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb14 trkb14 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xcta15 outp trka15 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xva15 trk15 trka15 trk15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xba15 trka15 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
xctb15 outn trkb15 cap_cmim w=1.145u l=1.145u                                                            ; as trk unit 0
xvb15 trk15 trkb15 trk15 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u rfmode=1 ; as trk unit 0
xbb15 trkb15 itail vdd vdd sg13_lv_pmos w=0.15u l=0.5u ng=1 as=0.051p ad=0.051p ps=0.98u pd=0.98u        ; as trk unit 0
.ends dco
