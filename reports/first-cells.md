# First cells

## Kit median, candidate causes

The first measurement of the kit median on the full RC extraction (`/tmp` probe of the characterisation stage on `build/extract`, tt_025C_1v80, every grid point) gave about 10.7 % over the three cells, with clkinv_8 near 2 %, o2bb2ai_1 near 10 % and nand4b_2 near 13 %, ngspice slower than the kit and transitions further off than delays. These candidates were written down, each with its physical reason, before any of them was measured.

1. Diffusion resistance counted twice. The sky130 MOSFET models carry their own source and drain series resistance, RSH times NRD and NRS. Magic writes AD, AS, PD and PS but no NRD or NRS, so each device takes the model default, NRD = 0.14/W, with RSH fitted to measured devices that have their own contacts (about 125 ohm on a 0.65 um nfet and 218 ohm on a 0.42 um nfet). The extraction then adds the diffusion strip from the gate edge to the contact (120 ohm/sq n, 197 ohm/sq p) and the diffusion contacts (185 ohm n, 585 ohm p, per contact). The same physical resistance is in the netlist twice.
2. Supply-net resistance. The extraction carries the resistance of the VPWR and VGND rails and straps within the cell (up to about 240 ohm on clkinv_8's VGND). In a placed row the rails abut and are fed from both ends, and the kit's tables are for ideal supplies at the cell's pins; a single port node at one end of the rail makes every pull-up and pull-down path longer than it is in a design.
3. Capacitance totals. The C-only totals are Magic's, and the kit characterised from its own netlists, whose parasitic capacitance may differ; a total that is too high slows every arc by the same share at small loads.
4. Thresholds and driver waveform. The kit header gives 50 % delay thresholds, 20 % and 80 % slew thresholds, derate 1 and a straight-ramp driver, and the decks use exactly these, so no difference is expected from them.
