Injection pulse edges at ss
===========================

With the driver at 16 and 12 fins the pulse edges were 12 to 13 ps at ss into
a stand-in gate, but the pulsegen deck, which also loads inj with the 20-fin
tail of the track flop and 1 fF of wire, gave a rise of 15.2 ps at ss, band 0,
past the 15 ps target. The driver was widened to 24 and 16 fins and the nand
to 4 and 12 fins.
