# Rule check cases

rule_cases.py draws the small layouts that the rule checks are tested on, each with its known answer. You write them with `python3 -m pytest -q tests/test_rules.py`, which places them in pytest's temporary folder and runs layout/rules.py on each, so no GDS file is kept here.

fingers.spice is a small extracted netlist, written by hand, with parallel fingers (one with its ends swapped), a shorted dummy and a capacitor, on which tests/test_merge_fingers.py checks the finger merge of layout/merge_fingers.py.

bodies.spice holds two resistors side by side whose floating bodies couple more to each other than to their own ends, so the merge must join each body to a net that touches a device.

dummies.spice holds a dummy resistor with both ends on VDD beside the two halves of a series pair. The dummy's body couples more to a passing signal bar than to anything but VDD, and the upper half's body couples more to VDD than to its mid node, so the merge must join the dummy's body to VDD and each half's body to the pair's mid node.
