.. ---------------------------------------------------------------------------
.. function_hot_low_2.rst -- function_hot_low attempt: V(IN) 60 mV higher
.. ---------------------------------------------------------------------------

Attempt 2 on function_hot_low
=============================

V(IN) was raised by 60 mV to give the GX sink more headroom at 85 C and
1.08 V. The function bench gave 3.67 % at ss, because the 12 IB source into
IN then left compliance, so the change was not kept. Recorded in
doc/design_notes.rst, section 1.
