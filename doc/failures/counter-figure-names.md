# Counter and flow figures not read

The first flow bench printed its figures with the bench's name in front (`flow.route_violations = 0`).
The run completed and the figures were correct, but the sign-off command reported that no line
`route_violations = number` was printed, and every flow row stood unmeasured. A command bench prints
the figure's own name, and the configuration adds the bench's name (`flow.route_violations` in a row
is the figure `route_violations` of the bench `flow`).

Fix: benches/counter.py and benches/flow.py print `failures = N`, `route_violations = N` and so on.
The next run of each bench met its rows.
