# Mirror vias off the layout grid left pins open

The mirror layout script read each device pin from the generator's label with Magic's `findlabel`, and took the centre of the box it returns. That box is one 5 nm grid step wide, so every pin landed 2.5 nm off the grid. Magic's own extraction of the drawn cells was connected, but its GDS output reported 20 problems in pmirror and 272 in nmirror at those vias, and LVS, which extracts the written GDS, found open pins: in pmirror the third cascode's gate and drain and a source of each right-hand dummy, in nmirror seven gates on `in` and gates on trim3 and trimb2 (signoff's lvs check on a scratch configuration of the two mirror cells).

The script now takes the lower-left corner of the label box, rounded to the 5 nm grid, and rounds every coordinate it paints. The GDS output reports no problems, and both cells match their schematics in the same check.
