# DCO layout: port labels were not ports

## Cause

The first labels were texts on the metal's text purpose (for example 8/25 for Metal1). Magic reads that purpose as a plain text label, so the extracted cell had no ports on those nets and the match reported every port shorted to the substrate.

## Fix

Each port is a text on the metal's pin purpose (8/2 on Metal1, 10/2 on Metal2, 30/2 on Metal3, 126/2 on TopMetal1) over a small pin box on the same purpose. Magic then makes them ports, and the extracted netlist keeps the schematic's port names and order.
