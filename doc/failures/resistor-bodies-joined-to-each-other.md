# Resistor bodies joined to each other in the finger merge

With the eight source resistors drawn side by side, Magic gave each resistor body a floating net that
couples about 1.1 fF to the next body and only 0.1 fF to either end of its own resistor. The finger
merge joined every floating net to its strongest neighbour, so each body was joined to another body,
which was itself floating, and the merged netlist kept nets with no DC path.

Fix: layout/merge_fingers.py now picks the target among nets that touch a device (a resistor end
before a supply) and stops when a floating net couples to none. Each body now joins its own
resistor's source end. The body-to-body capacitance stays in the netlist between the source nodes.
