# Rule check cases

rule_cases.py draws the small layouts that the rule checks are tested on, each with its known answer. You write them with `python3 -m pytest -q tests/test_rules.py`, which places them in pytest's temporary folder and runs layout/rules.py on each, so no GDS file is kept here.
