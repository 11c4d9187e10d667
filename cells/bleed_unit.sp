* bleed junction unit cell
* One unit of the bleed array: a PMOS in the WELL n-well with source and drain
* on the emitter, so only its p+/n-well junctions conduct. The bleed pair and the
* replica use this cell and nothing else; sub_pnp takes its area and perimeter.
* The core holds the gate off at VDD, so the fixed-bias triode pair alone sets
* the link between the source nodes and the gate stays off the emitter node.
.subckt bleed_unit e well g
* 4 fingers of 5 um, L = 0.13 um: 5 p+ strips, perimeter-rich so the STI-edge term carries the current at -40 C
* p+ area and perimeter as drawn by the kit's generator (outer strips 0.34 um, inner 0.38 um)
xdev e g e well sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
.ends bleed_unit
