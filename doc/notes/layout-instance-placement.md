# DCO layout: device instances came out turned

## Cause

The first drawing placed every PCell with `db.DTrans(x, y)`. With two plain numbers KLayout takes that constructor as a rotation code and a mirror flag, not as a displacement, so the devices were turned by 90, 180 or 270 degrees about the origin. The extracted netlist of a small test cell then held one transistor on the wrong nets and the ports shorted to the substrate.

## Fix

Every instance is placed with `db.DTrans(0, False, x, y)`, which names the rotation and the mirror before the displacement. The test cell (one two-finger NMOS pair and one MIM) then extracted with the right devices and nets.
