.subckt coil pa pb ct
* WINDING
la pa na 0.51n        ; half of the winding, 0.99 nH differential with the substrate load
ra na ct 2.1          ; metal loss at 7.5 GHz, series Q near 11.5 alone
lb ct nb 0.51n
rb nb pb 2.1
* SUBSTRATE
csa pa sa 30f         ; oxide under the outer turn of a 1 nH differential coil
rsa sa 0 2.5k         ; substrate loss, brings the differential Q to 10.1 at 7.5 GHz
csb pb sb 30f
rsb sb 0 2.5k
.ends coil
