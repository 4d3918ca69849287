# DAC steering overlap and pulse width

DACONB first took its feedback from DACON through an extra inverter, so the trailing overlap of the two
steering gates was 230 ps against 40 ps at the leading edge, which would have added about 100 ps to the
current pulse (0.4% of gain). With equal DACON and DACONB drivers, the crossing interval of the two
gates was also 85 ps longer than the CLK high time at slow.

Fix: DACONB takes its feedback from DACONN, the node driving the DACON output stage, and its driver is
skewed (2 um NMOS, 6 um PMOS). The crossing interval is then 42, 66 and 22 ps longer than the CLK high time
at tt, slow and fast, with at least 29 ps of overlap at every corner.
