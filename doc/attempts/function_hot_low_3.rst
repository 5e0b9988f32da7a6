.. ---------------------------------------------------------------------------
.. function_hot_low_3.rst -- function_hot_low attempt: V(IN) 30 mV higher
.. ---------------------------------------------------------------------------

Attempt 3 on function_hot_low
=============================

V(IN) was raised by 30 mV and the GX reset level set to 0.41 VDD, which
balances the headroom of the source above IN and the sink below GX. The
function bench at 85 C and 1.08 V gave 1.77 % (tt), 2.55 % (ss) and 1.82 %
(ff), so the row is still missed at ss. The change was kept, because it is
the best balance found. Recorded in doc/design_notes.rst, section 1.
