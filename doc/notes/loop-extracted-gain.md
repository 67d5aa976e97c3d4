# Loop constants on the extracted DCO

The sequencer's reset values were set from the schematic's gain: a tracking unit of about 1.0 MHz, G of 5 to 9.5 over the corners and an ACQ step of 2.6 to 2.9 units. The first model bench runs on the extracted DCO core (tt, ss and ff, model fitted to the extracted layout) gave a unit of 0.445, 0.430 and 0.463 MHz, and an ACQ step of 1.4 to 1.6 MHz. G is therefore 10.9 to 20.5, and an ACQ step is 3.9 to 4.9 units, with one transition at ss of 12.6 units. With the old values START_GAIN stood at 0.35 to 0.73 of G, ACQ_UNITS 1.6 to 2.0 units short, and the loop bench's phase step of three TDC steps would have asked the wide gear for 9.5 units at ss, more than the 8 that TRK has on either side of mid code. The same extracted core reached only 7.26 to 7.38 GHz, so the loop bench could not lock it at all, and we stopped our loop run at tt after its DCO search. The drawing that followed reaches 7.56 GHz at tt, with lock codes of PVT 31 and ACQ 7, a unit of 0.430 MHz and a normalised G of 14.85 (model bench at tt, extracted layout).

We set GAIN, START_GAIN, ACQ_UNITS and DRIFT_UNITS from stand-ins of the extracted tanks recentred on 7.5 GHz (the model note gives the figures), and the loop bench now takes a phase step of two TDC steps where three would bring TRK within two units of a rail. Every cold start and relock of the model then settled at the three corners.

What does not follow from the constants is listed in tests/test_model_margin.py. The largest ACQ step at ss fills the tracking bank's headroom by itself, and the mean ACQ step moves by 0.9 units over the corners. Both come from the ratio of the ACQ bank to a tracking unit that is now less than half its schematic size.
