# Dummy resistor body joined to a source node in the finger merge

In the common-centroid resistor row, Magic gave the right dummy's body a floating net that couples
0.19 fF to VDD (both of its own ends) and 15 aF to dac1_s, whose metal-2 bar passes over the
dummy's top. The finger merge took a signal net before a supply, so it joined the dummy's body to
dac1_s and moved the body's 17 fF to the substrate onto that unit's source node.

Fix: layout/merge_fingers.py now finds each body's own resistor as the one whose weaker end couples
most to the body, crediting a resistor with both ends on one net with half of that coupling on each
end, and joins the body to an end of that resistor only. The dummies' bodies now join VDD and every
half's body joins its unit's mid node.
