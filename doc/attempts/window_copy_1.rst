.. ---------------------------------------------------------------------------
.. window_copy_1.rst -- window_copy attempt: PMOS pseudo-resistor on the N side
.. ---------------------------------------------------------------------------

Attempt 1 on window_copy
========================

Row window_copy asks for a copy of -50 uA within 2 % of 50 uA after 1 ms of
active time at ff_hot. The design gives 8.3 %.

The N pseudo-resistor was replaced by a PMOS one with its well on VNQ, to cut
its leakage at 85 C. In the window bench at ff_hot the drift of GN fell from
97 mV to 33 mV over 1 ms, but the copy error was 19.6 %, because the gate
tunnelling of MP1 and MP2 still moves GX at about 170 mV/ms. The change was
not kept. Recorded in doc/design_notes.rst, section 1.
