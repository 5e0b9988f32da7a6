.. ---------------------------------------------------------------------------
.. window_copy_3.rst -- window_copy attempt: lower sink set-point
.. ---------------------------------------------------------------------------

Attempt 3 on window_copy
========================

The set-point of the GX sink was lowered by 45 mV (four cascodes in its
replica), to give GX more room to drift before the sink leaves compliance.
The sink units went into triode and the copy error at ff_hot rose to 11 %,
so the change was not kept. A quarter of the MP1/MP2 gate area was also
weighed and only halves the leakage, because its overlap part scales with
width. Recorded in doc/design_notes.rst, section 1.
