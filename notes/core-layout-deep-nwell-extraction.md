# Deep n-well, isolated p-well and their junctions in extraction

The doubler's nmos pair sits in a p-well inside a deep n-well. The p-well is tapped to VREG by a
p-tap strip 0.4 um below the devices, and the deep n-well is tied to VDD through its n-well ring and
that ring's n-tap, which the pass device's well joins.

| region | extracted as |
|---|---|
| deep n-well | part of the VDD net (dnwell and nwell are one conducting layer in sky130A.tech) |
| isolated p-well | part of the VREG net, through the p-tap; the nmos bulk terminals are on VREG |
| substrate | VSS, through the drivers' p-tap strip and the decoupling devices' guard rings |
| p-well to deep n-well junction | nothing |
| deep n-well to substrate junction | nothing |

Magic extracts no device for either junction. The only deep n-well diode in sky130A.tech
(sky130_fd_pr__model__parasitic__diode_ps2dn) is tied to the photodiode layer. LVS therefore wants the
kit's p-well/deep n-well and deep n-well/substrate diodes left out of the schematic, which is how the
doubler is drawn for simulation, and the core matches without them. The junctions stay unsimulated
and unchecked by LVS.

The layout is judged as GDS, in which no p-well is drawn. Magic rebuilds the p-well from tap and
diffusion outside the n-well, grown by 0.13 um and closed over gaps under 0.84 um. A device and its
tap therefore share one p-well only where they are less than about 1.1 um apart, and the tap strip
is placed 0.4 um from the nmos for that reason.
