.. ---------------------------------------------------------------------------
.. function_hot_low_1.rst -- function_hot_low attempt: replica supply detector
.. ---------------------------------------------------------------------------

Attempt 1 on function_hot_low
=============================

Row function_hot_low asks for the copy within 2 % of 50 uA at 85 C and
1.08 V at the processes of the three corners. The first cut never left
reset there. A replica supply detector (MP1 over MN1 with its own rppd
reference) let the follower wake, and the function bench gave 2.83 % as the
worst figure (ff, -50 uA), because the 12 IB source, MP7, the GX swing and
the sink need about 1.12 V at 85 C. Recorded in doc/design_notes.rst,
section 1.
