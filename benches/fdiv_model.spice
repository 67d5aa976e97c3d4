* BEHAVIOURAL DCO AND DIVIDERS
* The lag integrator holds the FDIV delay in ps as a node voltage, so its tolerance
* stays fine over a long run where an integrated absolute phase would not.
.subckt fdiv_model trk0 trk1 trk2 trk3 trk4 trk5 trk6 trk7 trk8 trk9 trk10 trk11 trk12 trk13 trk14 trk15 fdiv vdd vss ftrk0=7.5e9 ktrk1=0.5e6 ktrk2=0 fref=125e6 t0=0 lag0=0 sharp=70
btrk count vss v = (v(trk0,vss)+v(trk1,vss)+v(trk2,vss)+v(trk3,vss)+v(trk4,vss)+v(trk5,vss)+v(trk6,vss)+v(trk7,vss)+v(trk8,vss)+v(trk9,vss)+v(trk10,vss)+v(trk11,vss)+v(trk12,vss)+v(trk13,vss)+v(trk14,vss)+v(trk15,vss))/v(vdd,vss)
blag vss lag i = 1 - (ftrk0 + ktrk1*v(count,vss) + ktrk2*v(count,vss)*v(count,vss))/(60*fref)
clag lag vss 1p
rlag lag vss 1e18
.ic v(lag)={lag0}
bfdiv raw vss v = v(vdd,vss)/2*(1 + tanh(sharp*sin(6.283185307179586*fref*(time - t0 - v(lag,vss)*1e-12))))
* OUTPUT STAGE
* Sized like div30's output inverter, so the TDC sees the FDIV edge of the top level.
xbuf1 mid raw vdd vss sg13g2_inv_2
xbufp fdiv mid vdd vdd sg13_lv_pmos w=4u l=0.13u ng=2 as=1.16p ad=1.16p ps=5.74u pd=5.74u
xbufn fdiv mid vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends fdiv_model
