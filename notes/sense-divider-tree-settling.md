# Divider tap tree loading the taps

The first tap tree of the rebuilt divider used transmission gates of W = 1 um, L = 0.5 um, with the 4 um x 4 um speed-up capacitor of the first cut from TOP to FB.
FB settled to 1% of a 100 mV TOP step in 544 to 560 ns at codes 0, 8 and 15 (divider bench, tt), and in 496 ns with no speed-up capacitor at all.
The 15 conducting gates of the tree present their channel capacitance, about 8 fF each, to the taps, and the taps are tied to each other by segments of a few kohm, so they act as one node of roughly 150 fF behind the string's 625 kohm Thevenin resistance.
A capacitor on FB only moves FB, which then relaxes back to this slow node.
The gates were cut to the minimum size (W = 0.42 um, L = 0.15 um NMOS and L = 0.35 um PMOS), and the speed-up capacitor was moved from FB to the middle tap T8, where it is matched to the capacitance of the taps, the tree, FB and the power-good tap filters together.
The optimum is narrow and moves with the capacitor corner: on the divider alone at code 8 the best square side was 6.5 um at ss_cold, 6.7 um at tt and 6.9 um at ff_hot, and 0.4 um away from the optimum settling took about 250 ns.
With 6.9 um the divider bench gives 36 ns at tt, 100 ns at ss_cold and 152 ns at ff_hot, the worst of codes 0, 8 and 15.
The capacitor must be swept again after any change of the segment widths, the tree, the tap filters or the FB load (20 fF assumed).
