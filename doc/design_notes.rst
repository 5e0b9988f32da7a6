.. ---------------------------------------------------------------------------
.. design_notes.rst -- design failures met, their causes and fixes
.. ---------------------------------------------------------------------------

KEIVA design notes
==================

1. Failures and fixes
---------------------

Each failure below was seen in a simulation of the schematic. The run that
showed it is named, and the fix is in the committed circuit. Runs on the
block testbenches of keiva_bias, keiva_wake and keiva_inject are recorded in
their own notes under doc/blocks.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Failure
     - Cause
     - Fix
     - Run that showed it
   * - The NMOS mirror gate cannot fall far enough for -50 uA at ff_hot.
     - Diode-connected NMOS of W*L = 800 um2 at 5 uA: VGS of 0.01-0.06 V at
       ff, 85 C (0.18 V at tt) over lengths of 0.13-4 um. The long-channel
       threshold of sg13_lv_nmos is near 0.2 V and falls 0.15 V at 85 C.
     - GN carries no sink. MP7 drains into GX, which drives GN and GP through
       battery capacitors reset to replicas.
     - VGS sweep against length at tt, ss_cold and ff_hot, 5 uA and 55 uA.
   * - Mirror ratio of the 12 IB sink came out as 16.3 instead of 12.
     - Narrow-width effect: a w=2u single-finger unit against a w=24u ng=2
       copy.
     - Every copy of a bias unit uses the unit's finger exactly (w=24u ng=12
       for 12 units of w=2u).
     - First core testbench at tt, 22 uA output offset.
   * - Input loop phase margin 26-40 deg at tt.
     - Second pole at IN (10 pF sensor, gm7 near 1.5 mS) near 20 MHz, and
       the crossover of 13-20 MHz at +-50 uA, where the mirror gm is high.
     - 3.75 pF from GX to VSS. The thd bench shows that it costs little, since
       the GX swing is a near-linear image of the input.
     - Tian loop gain of the core at tt.
   * - Auxiliary loops at 40-46 deg when one half is nearly off.
     - The mirror drain (DN1, DP1) carries the sense plate (0.73 pF in series
       with 0.5 pF), so its pole falls near the crossover once the cascode
       current is a few hundred nA.
     - C2 of 0.22 pF and C1 of 0.1 pF, and 120 fF on AN3/AN4.
     - stability bench at tt.
   * - Output offset of 21 uA at ss_cold decaying over 20 us after wake-up.
     - The cascode gates of the 12 IB sink and source were passed by a single
       PMOS from VBPC (about 0.3 V): at -40 C it barely conducts, so the gate
       charged through leakage.
     - Transmission gates for every pass device whose node sits mid-rail, also
       for the P-side floating-gate and GP resets.
     - Core testbench at ss_cold.
   * - Function at tt: -50 uA copied as -42 uA.
     - The GX reset level VXR came from IB through 91 kOhm into 8 pF and had
       reached 0.2 V of its 0.45 V when RSTS fell, so GX sat near the bottom of
       its window and the sink lost compliance at -50 uA.
     - GX is reset by a local divider of 0.375 VDD (12 kOhm source), powered
       only while RSTS and ENI are high.
     - function bench at tt.
   * - Stability bench: the operating point after the transient did not
       converge with the whole follower (gmin and source stepping failed).
     - DC solution of the bias start-up and the sequencer together with the
       high-gain loops.
     - The loop gains are measured on a powered copy of the analog core that
       takes its bias lines and control levels from the follower's transient.
     - stability bench at tt.
   * - ngspice stopped with 'timestep too small' as IBOK rose, in the full
       follower and in 4 of 30 mismatch samples.
     - IBOK ended the bias start-up and the replica boost at once and the
       comparator chattered.
     - IBOK is latched and delayed by a timer (see the keiva_bias notes).
     - gain bench, 30 mismatch samples at tt.
   * - After that fix, 'timestep too small' still stopped 3 of 30 mismatch
       samples and one ss_cold run, each while a slow edge crossed a gate of
       keiva_wake.
     - Internal nodes of stacks of off devices with no DC path and almost no
       capacitance; any change of solver option moved or removed the stop.
     - Solver shunts of 0.1 fF and 1 TOhm on every node and vntol of 10 uV.
       The shunt's time constant on the smallest floating gate is 0.3 s, so it
       stores no charge within a bench. The initial operating point in
       power-down also failed once at ss_cold, so every bench now starts from a
       supply ramp without one.
     - gain bench, 30 mismatch samples at tt; supply at ss_cold.
   * - -50 uA copied 1.4 uA short at ff_hot.
     - GX fell to 0.30 V, where the cascoded 12 IB sink leaves saturation at
       85 C, and the sink lost 1.9 uA.
     - GX reset level raised from 0.375 VDD to 0.4 VDD.
     - function bench at ff_hot, with device currents of MN1/MN2/MP1/MP2 and
       the sink.
   * - Power-down current 120 nA at ff_hot.
     - The long NMOS loads of the P auxiliary amplifiers held the full supply
       with VGS = 0 (17 nA each), and the GX divider leaked through its 0.13 um
       switch.
     - A 0.13 um NMOS switch under each load, off in power-down, and an
       l=0.5u divider switch.
     - DC operating point of the supply bench with EN low at ff_hot.
   * - Class-AB centre 1.6 uA at ss_cold against 3.4 uA of IB.
     - The 0.3 um GP reset gate lagged VPQ by 26 mV into 5 pF at -40 C, so GP
       was stored too high.
     - GP reset gate of 2 um, GN reset switch of 1 um.
     - supply bench at ss_cold.
   * - Stability bench: copy operating point 14 mV off the transient at
       ff_hot.
     - The pseudo-resistors conduct at 85 C and pulled GN against the 10 MOhm
       charge pin.
     - Charge pins of 1 MOhm; the pin corner near 30 kHz stays far below every
       crossover.
     - stability bench at ff_hot.
   * - The planted VDTN fault (strong-inversion ratio) moves no row.
     - Both mirror drains sit at the same VDTN, so a lower VDTN keeps the copy
       and even widens the compliance (0.90 V against 0.88 V at ss_cold).
     - None in the circuit. The fault is kept for the model's mirror-drain
       figure and listed as not caught.
     - compliance at ss_cold and function at tt with the fault patch.
   * - The startup bench gave no value at ss_cold and ff_hot: ngspice
       stopped with 'timestep too small'.
     - The comparator latch in keiva_bias (keeper on ok) flipped while its
       input crossed the threshold slowly.
     - The keeper is removed. As ok rises the start-up current fades, which
       is negative feedback, so no regenerative latch remains. The solver
       tolerance is reltol=1e-4 for every bench.
     - startup bench at ss_cold (2.94 us) and ff_hot (15.0 us).
   * - IB ran from 3.4 uA (ss_cold) to 7.2 uA (ff_hot), so the injector gave
       33.5 uA to 71.2 uA.
     - The beta multiplier in moderate inversion rose with temperature and
       with 1/R squared.
     - IB is a weak-inversion PTAT current plus a VSG/R current (see the
       keiva_bias notes).
     - bias_tb over its crossing loop; function at ss_cold and ff_hot.
   * - IB fell to 3.1 uA at ss, passives bcs, -40 C, 1.08 V.
     - A 0.13 um NMOS switch in series with the VSG/R branch was starved
       (source at VBN).
     - PMOS switch gated by ENIB.
     - bias_tb at that crossing.
   * - Power-down current of the bias 35 nA at ff_hot.
     - The PMOS reference had no 0.13 um switch, and the VSG/R device leaked
       into VBN.
     - A 0.13 um switch under the PMOS reference cascode and the PMOS switch
       above.
     - bias_tb at ff_hot with device currents in power-down.
   * - Untrimmed gain error -0.66 % at tt and -1.57 % at ff_hot without
       mismatch, against 0.5 % asked for the systematic part.
     - The cascoded 12 IB sink under MP7 changed its current by 0.58 uA over
       the 0.3 V swing of GX (about 0.6 MOhm), and lost 1.2 uA more at
       ff_hot where GX falls to 0.33 V. That current goes into the mirror
       input. The N mirror at the edge of triode cost only 0.07 uA.
     - The sink cascode is driven by a floating-gate regulator that holds
       the sink drain at a replica of the bias unit's own drain level, reset
       like the mirror regulators. The sink now moves by 0.1 uA at most
       between 0.3 V and 0.6 V at every corner, and the systematic gain
       error is -0.13 % at tt, -0.14 % at ss_cold and -0.39 % at ff_hot.
     - A copy of the gain bench saving the currents of MP7, the sink, the
       source and MN5/MP5, at tt, ss_cold and ff_hot; a sink testbench over
       the GX swing.
   * - Stability copy with pins that feed each floating node its transient
       voltage and carry no AC current: the copy's GX settled at 0.27 V
       against 0.45 V in the transient.
     - With GN and GP held at fixed voltages the input loop has no DC path
       from GX, so GX floats to wherever the sink and MP7 balance.
     - Each pin's source follows its driving plate with the node's own
       capacitive ratio, read at 1 MHz where the 1 GH pins are open, so the
       operating point keeps the stored charge and the loops see each
       node's own divider. Pin error is now below 0.03 mV.
     - stability at tt.
   * - The supply and startup benches read I(MP1) and I(MN1) from device
       vectors that do not exist once the drawn core is extracted.
     - Extraction renumbers the devices of the drawn cells.
     - Both currents are read in their cascodes MP5 and MN5.
     - supply at tt with the extracted core.
   * - Plate coupling mismatch of 1.84 % between FN3 and FN4 on the first
       extracted N core.
     - FN3 was joined by a long metal run under its own column while FN4 was
       short, and the channel tracks had unequal spans.
     - Every column drops on its own from the gap below the array, each
       floating-gate track runs between rail shield tracks, and the tracks
       of a pair have equal spans. 0.58 % at tt.
     - signoff sim signoff/keiva_ncore.toml ncore_tb --corner tt.
   * - Magic flagged Via4 within 0.81 um of a MIM and Vmim within 1.17 um of
       TopVia1.
     - Via placement too close to the MIM edge.
     - Via4 sits on Metal5 tabs in 2 um gaps, TopVia1 1.3 um from the MIM.
     - make layout.
   * - Re-running the layout script placed every instance twice.
     - Magic loaded the previous .mag files.
     - The script deletes the old .mag files first.
     - make layout.
   * - -50 uA held for 1 ms at ff_hot: the copy error reached 12.5 % of
       50 uA (0.64 % after wake-up).
     - Gate tunnelling of MP1 and MP2 (about 0.33 nA each at VSG = 0.33 V,
       ff, 85 C) charges GP. The loop holds the P current by moving GX at
       I/Cbat, about 170 mV/ms, until the GX sink leaves compliance. The N
       pseudo-resistor (1.4 nA at ff, 85 C) adds to it.
     - Open after three attempts. A PMOS pseudo-resistor on the N side (well
       on VNQ) cut the GN drift from 97 mV to 33 mV but left 19.6 %, so it
       was not kept. A battery of 7.3 pF gave 8.6 % at ff_hot but the reset
       no longer settled GX at ss_cold (0.17 V at zero input), so it was
       not kept either. A sink set-point 45 mV lower (four cascodes in the
       replica) put the sink units in triode and the copy error at ff_hot
       rose to 11 %. A quarter of the MP1/MP2 gate area only halves the
       leakage, because the overlap part scales with width. With the
       current bias the figure is 8.3 % (0.41 ms within 2 %).
     - window at ff_hot; a copy of it saving GX, GN, GP and the floating
       gates; a gate-current testbench of MP1 and MN1.
   * - The follower returned to reset after wake-up at 85 C and 1.08 V.
     - The supply detector compared an NMOS against a copy of the starting
       bias, so its trip followed IB and temperature.
     - A replica detector of MP1 over MN1 at full-scale density with its own
       rppd reference.
     - function at 1.08 V and 85 C at tt, ss_cold and ff_hot.
   * - I(MP1) of 39.8 uA at ss_cold after a supply ramp with EN high.
     - The old detector read high before the bias ran, so the power-on latch
       was never set and the reset was released during the ramp.
     - A supply-settled hold; the latch and the long delay are removed.
     - startup at ss_cold.
   * - The startup bench stopped with 'timestep too small' at ss_cold at
       3.70 us.
     - A hold switched by RDY on the RSTS-delay capacitor closed a latch
       while its node crossed the threshold slowly.
     - The timer sinks stay on while EN is high, with no hold switched by
       RDY.
     - startup at ss_cold.
   * - Detector trip 30 mV high at ss, -40 C.
     - The replica enable switch (two stacked w=0.3u NMOS) had little
       overdrive near 0.95 V.
     - Two stacked w=1u switches.
     - wake_tb at ss, -40 C.
   * - The supply-settled hold ended before a 20 us ramp to 1.32 V at ff,
       -40 C.
     - Its threshold current grows with VDD, and the narrow copy carries
       about 40 % above its ratio.
     - Compare device raised to four times the diode. This eases it only:
       a 20 us ramp to 1.32 V at ff, -40 C is still not held (the benches
       ramp in 10 us).
     - A slow-ramp testbench of keiva_wake.
   * - wake_tb stopped with 'timestep too small' at sf, -40 C and 27 C as
       the hold ended.
     - The compare node rises over about 1 us and one inverter passed the
       slow edge into stacked NAND gates.
     - Three inverters after the compare node, and the testbench on the
       project's solver options.
     - wake_tb at sf, -40 C.
   * - The supply bench stopped with 'timestep too small' at ss_cold when
       run without cshunt and rshunt, and two of 30 gain samples stopped as
       IBOK rose with the default trtol.
     - Nodes of stacked off devices with almost no capacitance, and a fast
       edge of IBOK.
     - Shunts kept and trtol=1 for every bench.
     - supply, function, startup and wakeup at the three corners without
       shunts; gain with 30 samples at tt and ss_cold.
   * - The compliance bench stopped with 'timestep too small' at node sen at
       ss_cold as IBOK rose, also with trtol=1.
     - The sensor capacitor, the 0 V input ammeter and the capacitance of IN
       form a loop of capacitors and a voltage source.
     - 10 Ohm in series with the input ammeter of every bench.
     - compliance at ss_cold, rerun from its deck.
   * - Copy error 2.8 % of 50 uA at 85 C and 1.08 V (ff process, -50 uA).
     - At 85 C the 12 IB source, MP7, the GX swing of 0.34 V and the sink
       need about 1.12 V. GX fell to 0.23 V and the sink left saturation.
     - The source into IN lost its cascode (V(IN) moves under 20 mV), and
       the sink units and their reference run near 0.22 V of drain with a
       regulator that tracks that level. Part of the miss was the nominal
       offset of the two bias references (-0.7 uA at tt). Now 0.25 %,
       0.83 %, 0.51 % (tt, ss, ff) and 0.38 %, 0.25 % at sf, fs.
     - function at 1.08 V and 85 C at tt, ss_cold and ff_hot, with the
       node voltages of GX and the sink saved.
   * - Copy error under mismatch up to 8.8 % of 50 uA (mean 2.7 %) over 30
       samples at tt, while the gain stays within its row.
     - The 12 IB source and sink copy the single-unit PMOS and NMOS
       references of the bias, so a unit's mismatch appears twelve times at
       the input as an offset current.
     - Source and sink copy one reference path: a PMOS diode feeds the
       source and a four-unit PMOS copy, which sets a four-unit NMOS diode
       for the sink. Units are identical (PMOS 18u/3u, NMOS 12u/6u), so the
       offset is the mismatch of 16 units against 16. Offset row: mean
       -0.07 uA, 3 sigma 0.63 uA over the 30 gain samples at tt.
     - make mismatch (doc/sweeps/mismatch.rst); gain with 30 samples at tt.
   * - After the wake-up the output deviated by 118 uA to 130 uA and took
       0.36 us to 0.41 us after RDY to settle within 1 % of 50 uA.
     - IN was clamped to VSS until RSTS fell, so the 10 pF sensor was
       recharged to about 0.73 V through the mirror after release.
     - IN stays on VSS only while EN is low. From the EN edge until RSTS
       falls a two-stage amplifier holds IN at REF, a replica of MP7 at its
       own current density, and MP7's gate sits on VDD. The step of V(IN) at
       release is 6 mV to 16 mV over ±50 uA and the three corners.
     - inhold at tt, ss_cold and ff_hot with 0 and ±50 uA.
   * - With MP7's gate on VDD during the hold, the output fell 68 uA below
       its final value after release.
     - The gate charge of MP7 went into VB, whose source impedance is the
       77 kOhm of RB. VB rose to 1.06 V and MP7 stayed off for about 0.1 us
       while the 12 IB source charged IN.
     - 0.8 pF (CC9), on VSS while IN is held and on the gate from release
       on, takes the charge. 2.4 pF overshot and left the gate at 0.10 V.
     - inhold at tt and 0 uA, with G7 and VB saved.
   * - Power-down current 100.3 nA at ff_hot with the hold added.
     - PMOS of 0.13 um leak 4.2 nA/um at ff and 85 C (1.0 nA/um at 0.2 um,
       0.3 nA/um at 0.5 um). The output device of the hold leaked through
       its switch into the IN clamp, the NOR gate through its PMOS, and the
       switch of CC9 across VDD.
     - A second switch in series with the output device, switches of
       0.2 um, a 0.3 um PMOS in the NOR gate, CC9 left floating in
       power-down and Z pulled up only after release: 92.9 nA.
     - supply at ff_hot with the currents of every device of keiva_inloop
       saved.
   * - With the hold added, the bias settled 0.153 us after EN instead of
       0.132 us at tt, and RSTS fell 20 ns later.
     - The hold sink of 28 bias-unit squares (w=28u, l=2u) added 56 um2 of
       gate to VBN.
     - Sink of w=20u, l=1u, 71 uA at ss_cold: 0.141 us. At w=14u the hold
       lost IN by 14 mV with +50 uA at ss_cold.
     - startup at tt; inhold at ss_cold with +50 uA and the sink current
       saved.
   * - The release still takes 0.36 us to 0.41 us to settle within 1 % of
       50 uA at zero input.
     - The cascode gate of the 12 IB source (PCAS) sits on VDD while RSTS is
       high and returns to VBPC through the bias line with a time constant
       near 0.1 us, while MP7 draws its full current at once. The mirror
       supplies the difference, and the output copies it.
     - Open. With PCAS left on VBPC through the reset in a copy of the run,
       the output was within 0.56 uA of final 0.1 us after release. The hold
       then has to sink the 12 IB source as well.
     - inhold at tt and 0 uA, rerun with M14, M15 and M19 held in their
       running state.
   * - Input loop margin 9 deg at tt with 2 pF of sensor once a 6 kOhm lead
       resistor stood in series with the GX capacitor (55 deg at 100 pF).
     - The lead holds the loop gain at +-50 uA near 7 dB up to 30 MHz, so
       the crossover moved to 67 MHz, into the pole of the GX buffer
       (about 50 MHz with the batteries as its load) and the IN pole.
     - 3 kOhm, and the follower at 160 um by 0.25 um, which brings its pole
       to about 65 MHz.
     - stability at tt with csen of 2 pF and 100 pF.
   * - Quiescent current 201 uA at tt with the GX buffer at 10 bias units.
     - The buffer drew 63 uA for 11 units of 5 uA. Its reference unit had
       no cascode and sat at about 0.6 V of drain.
     - Eight units, and a VBNC cascode over the reference unit: 183 uA.
     - supply at tt.
   * - Input loop margin 23 deg at ss_cold with 2 pF of sensor.
     - The mirror gm at 55 uA is higher at -40 C and RB1 is 10 % higher at
       wcs, so the crossover at +-50 uA reached 80 MHz.
     - RB1 at 3 kOhm and C1 at 5.5 pF: 38 deg. Not met. A resistor that
       keeps 45 deg at 2 pF and ss_cold leaves 35 to 39 deg at 100 pF and
       ff_hot, where gm7 is lower and the passives are bcs.
     - stability at ss_cold, csen of 2 pF and 100 pF.
   * - The stability bench stopped with 'timestep too small' at node sen at
       3.34 us, at ss_cold with 100 pF of sensor, while RSTS was still high
       and no node moved. A netlist that differed only in the size of MB5
       ran through.
     - Step control of the solver on the sensor node.
     - Steps of 4 ns in place of 5 ns. The margins at tt and 10 pF agree to
       0.01 deg.
     - stability at ss_cold with csen of 100 pF, and at tt.
   * - First cut of the reference array: offset +1.8 uA at tt, 85 C and
       1.08 V (3.6 % of 50 uA at zero input).
     - The sink regulator held SINK 16 mV below SREF. Its aux device was
       diode-connected at 0.27 V during reset and ran at 0.48 V in use, and
       its finite gain moved the stored level. At 0.14 V of drain the
       12u/6u sink units lose about 3 % of current over 16 mV.
     - A cascode on the aux drain (MA19, gate VBNC) keeps that drain within
       40 mV between reset and use, and the reference cascode MA12 was
       widened to put SREF near 0.22 V. SINK now sits 6 mV below SREF and
       the offset is 0.03 uA there.
     - function at tt, 1.08 V and 85 C, with SINK, SREF, SA and FS saved.
   * - Class-A current 67 uA in place of 60 uA at tt, and iq 174 uA.
     - The two bias units that feed the PMOS diode (MA1, MA2) ran at 0.6 V
       of drain, against 0.2 V for the bias unit that sets VBN.
     - A cascode on VBNC over MA1 and MA2 (MA20), as over the bias unit.
     - Operating point of the reference array alone at tt, and supply at tt.
   * - ipd 100.6 nA at ff_hot (limit 100 nA).
     - The source switch M11 was a 0.13 um PMOS (65 nA for 20 um alone at
       ff, 85 C) behind a source three times wider than before, and the
       switch MA3 of the PMOS diode leaked 2.6 nA.
     - M11 of 24u/0.5u, with its drop repeated in the copy branch by MA21,
       MA3 of 0.5 um width, and 0.5 um switches in the GX reset lift.
     - supply at ff_hot, and the power-down operating point of each block
       with one device shrunk at a time.
   * - No phase margin printed at ss_hot_lv and sf_hot_lv: the sink
       regulator loop has a gain of 0.05 to 0.5 at 1 kHz at -50 uA.
     - At -50 uA GN sits at VSS, so GX rests at VXR less the N battery,
       0.23 V, only 10 to 20 mV above SINK. M9 is in deep triode and the
       regulator output SA cannot move SINK.
     - M9 twice as wide, and the GX reset level lifted at low supply: the
       divider gives 0.19 VDD and four IB units add 0.28 V through
       14 kOhm while reset, so VXR is 0.49 V at 1.08 V (0.44 V before) and
       GX rests at 0.28 V at -50 uA.
     - stability at ss_hot_lv and sf_hot_lv, with the node table of the
       bench.
   * - The first GX lift left VXR at 0.425 V at ss, 85 C and 1.08 V.
     - Its NMOS switches sat near 0.5 V of source with the body at VSS and
       passed almost none of the 20 uA, so the units saturated at 0.95 V.
     - PMOS switches on RSTSB and ENIB.
     - function at ss_hot_lv with VXR and the lift nodes saved.
   * - After the class-A path, the GX buffer and the IN hold were joined,
       the class-AB centre at ss_cold was 1.52 uA and the input loop gain
       at 100 kHz 27.4 dB.
     - With both batteries on the buffer output GB, GB rises about 0.9 V at
       wake-up and pushes charge through Cbat into GP and VPQ. VPQ is a PMOS
       diode that can only source current, so it still sat 40 mV to 50 mV
       high when RSTF fell and the P battery stored a short charge.
     - Cbat back on GX and only the N battery on the buffer; C1 down to
       3.6 pF for the added Cbat load, which brings the centre to 3.17 uA
       and the loop gain to 34.7 dB at ss_cold.
     - supply and stability at ss_cold, with copies that moved one battery
       or held VXR ideal.
   * - iq 206 uA at tt after the merge.
     - The buffer at 8 IB on top of the two reference branches.
     - Buffer at 6 IB over the full 64 um width: 196.9 uA.
     - supply at tt.
   * - V(IN) excursion 20.7 mV at ff_hot with C1 at 3.6 pF.
     - At +50 uA GX came within 52 mV of IN and MP7 left saturation.
     - GX reset divider at 0.15 VDD plus the lift: 16.6 mV.
     - input at ff_hot.
   * - The stability copy found no operating point at ss_cold and +50 uA
       with the buffer source 48 um wide.
     - The source sat deep in triode, and the copy fell back to a transient
       operating point with the sink regulator's loop open.
     - The 6 IB source over the full 64 um width.
     - stability at ss_cold.
   * - ipd 107.8 nA at ff_hot after the merge.
     - Leaks added by the three parts: MA21 on in power-down (3.5 nA), M11
       beside the wide source, MP7's gate current and GIDL with its gate
       on VDD, and in keiva_bias the VB pull-up feeding the off MNBS
       through RB (4.3 nA) and two 0.13 um inverter PMOS (6 nA).
     - MA21 switched by ENIB, M11 at 12u/1u, MP7's gate left floating low
       through ME1, VB pulled to VSS, 0.5 um inverter PMOS: 90.4 nA.
     - supply at ff_hot; power-down operating point of each block.
   * - After a 100 us supply ramp with EN high, 372.8 uA of supply current
       at tt and 565.7 uA at ff_hot at zero input, a centre of 93 uA and
       181 uA, and a copy error of 2.25 % at ff_hot.
     - The supply-settled hold sees only ramps faster than about 0.03 V/us,
       so the reset was released at the detector trip (0.76 V at tt) and
       nothing reset the gates while VDD rose further.
     - Supply-rise detector in keiva_wake: VDD is sampled at the end of
       each reset, and a rise of about 25 mV since then pulls DET low,
       which repeats the reset with RDY low. With the present block
       196.1 uA and 5.23 uA at tt, 6.73 uA at ff_hot (signoff run).
     - ramp at tt, ss_cold and ff_hot (rows slow_ramp_iq, slow_ramp_centre
       and slow_ramp_copy).
   * - The first rise detector, a latch of NAND gates set by the comparator
       and cleared by the precharged timer, stopped the keiva_wake
       testbench with 'timestep too small' in 2 to 7 of 30 mismatch
       samples, each time as a compare or timer edge crossed an inverter.
     - The slow compare edge passed through gate chains into a
       regenerative latch; the testbench also ran without trtol=1, which
       every follower bench sets.
     - The latch is gone: the compare node drives a PMOS onto DET_X, and
       the sample switch opens only once the timer is precharged, so the
       repeated reset still runs its full minimum time. trtol=1 in the
       testbench. 30 of 30 samples ran.
     - case 10 of wake_tb alone, 30 mismatch samples at tt.
   * - ipd 109.1 nA at ff_hot with the first rise detector.
     - Its compare NMOS (l=2u) sat with its drain at VDD in power-down. At
       ff and 85 C a long sg13_lv_nmos leaks more than a short one: 8 nA/um
       at l=2u and 13 nA/um at l=0.5u, against 1.9 nA/um at l=0.13u.
     - The compare node is held at VSS in power-down, the logic gates are
       gone (each load on a node high in power-down adds gate tunnelling),
       and the timer mirror switch is 1 um long: keiva_wake 19.7 nA alone
       (19.3 nA before), ipd 88.8 nA.
     - supply at ff_hot; power-down device currents of keiva_wake.
   * - With the rise comparator driving DET from the enable alone, the
       rising trip of the supply detector was 1.034 V at ss, -40 C
       (0.955 V before), 46 mV from 1.08 V before any mismatch.
     - The sample switches pass TIM_G (0.375 V there) with almost no
       overdrive below 1.05 V, so the sample did not settle at low supply
       and the comparator read a rise during every reset.
     - MDB is fed only once RSTS has fallen or while the timer capacitor
       is low, so the comparator is ignored while the reset is held; the
       sample capacitor is 0.25 pF. Rising trip 0.957 V.
     - case 7 of wake_tb alone at 15 crossings.
   * - After a 1 ms supply ramp at ss_cold, +50 uA copied as 44.3 uA
       (11.2 % of 50 uA); a release at 0.98 V followed by a ramp to 1.08 V
       gave 5.4 %.
     - A repeated reset lasted only the minimum time and the RSTS delay
       (0.52 us at ss_cold). Resetting GN, GP and their replicas kicks GX
       through the batteries, and GX was still 17 mV above VXR when RSTF
       fell, so the batteries stored a GX window too high for +50 uA. A
       first wake-up is held about 1 us by IBOK and settles.
     - Timer capacitor of 0.76 pF (22.5 um square), which doubles the
       minimum time, so a repeated reset lasts as long as the reset of a
       first wake-up. The 0.98 V case copies within 0.10 %.
     - make ramps; the 0.98 V case with and without the larger capacitor.
   * - With the 0.76 pF timer a repeated reset lasted 0.67 us at tt,
       against 0.89 us of minimum time and RSTS delay.
     - The 0.5 um precharge PMOS left the timer capacitor short of VDD
       when MDE2 turned off and DET rose again.
     - Precharge PMOS of 2 um: 0.83 us at tt, 0.90 us at ss_cold and
       0.80 us at ff_hot.
     - case 10 of wake_tb alone.
   * - The function bench of mismatch sample 6 at tt stopped with 'timestep
       too small' at 3.06 us, with abstol 100 pA; make mismatch wrote no
       table.
     - At the stop the wake-up timer node TIM_C falls at about 1 V/us
       through the threshold of inverter XT1, and TDONE and the gate XN1
       switch; nothing else moves fast. Not traced further.
     - Not mended (signoff/pending, mismatch_stop).
     - make mismatch; the same deck alone stops at the same time.
   * - With abstol 100 pA, one of three mismatch samples of the ramp bench
       at tt still stopped with 'timestep too small' at 97.5 us.
     - The rise comparator's slow RISE_Q edge drives DET_X, the node of the
       detector's regenerative hysteresis loop, through MDB; the solver
       option only moved the failing edge.
     - Not mended. A 50 fF capacitor on DET_X ran the nominal tt case past
       its failing edge with abstol 1 pA; listed in signoff/pending
       (ramp_mismatch).
     - signoff sim ramp --corner tt --samples 3.
   * - The IN hold step at release was 27.6 mV at ff_hot with +50 uA once
       the minimum time was 0.75 us there (19.8 mV before).
     - The hold level REF sat 13 mV to 21 mV below V(IN) at zero input. The
       shorter reset had released V(IN) while it still fell towards REF,
       which hid the offset.
     - MC9, the replica of MP7, at 10 um instead of 13.3 um: -0.8 mV to
       13.5 mV over the six cases.
     - inhold at tt, ss_cold and ff_hot with ±50 uA (row inhold_step).
   * - Wake-up 1.94 us at ss_cold with the 0.76 pF timer (1.81 us before),
       against the plan's budget of 1.5 us worst (limit 5 us, stretch
       2 us); ipd 89.1 nA at ff_hot (88.5 nA before, budget 60 nA).
     - The first wake-up at ss_cold is now held by the minimum time rather
       than by IBOK. The rise comparator and its switches add leakage in
       power-down.
     - Not mended. A minimum time that is long only for a repeated reset,
       whose GX kick sets it, would give the first wake-up its former
       time back.
     - wakeup and supply in signoff run.
   * - The function and input benches stopped with 'timestep too small' at
       ss_cold as the RSTS delay ended, and the ramp bench at tt at 81.5 us
       as the rise detector pulled DET low; the step fell to 6e-21 s.
     - With the 2 um precharge PMOS (the function bench ran with 0.5 um)
       the step sequence met a point where no Newton iteration converged
       with the current tolerance of 1 pA; vntol, gmin, trtol and itl4 did
       not change it.
     - abstol of 100 pA in the solver options (10 pA still stopped the ramp
       bench at 90.3 us); datasheet section 10.4.
     - signoff run; the input bench to 3.6 us and the ramp bench to 85 us
       with each option.

2. Layout of keiva_inloop
-------------------------

Each failure below was met while drawing keiva_inloop with
layout/keiva_inloop.tcl. The run that showed it is named.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Failure
     - Cause
     - Fix
     - Run that showed it
   * - LVS: the ports VDD and GB shorted.
     - The well islands of the buffer abutted the VDD well, so the n-wells
       merged.
     - 2.5 um between well islands.
     - signoff run signoff/keiva_inloop.toml (lvs).
   * - LVS: the port VBPC has no label on a drawn shape.
     - The reference array left VBPC unused inside the cell.
     - The port is dropped from keiva_inloop and from every instance.
     - lvs.
   * - Magic could not load the MIM cell of C1.
     - A cell named after its side (60.5 um) holds a dot, which load reads
       as a file extension.
     - MIM cells are named after their capacitor.
     - make layout.
   * - Input loop gain 33.99 dB at ss_cold with the drawn cell and C1 at
       3.6 pF (row input_loop_gain, 34 dB).
     - The wiring of the drawn cell adds capacitance on GX and GB.
     - Open. C1 at 3.4 pF (47.5 um) gave 34.39 dB with margins within
       0.1 deg, but the function and input benches at ss_cold then stopped
       with 'timestep too small' at node sen at 3.31 us, so C1 stays at
       3.6 pF and the row is listed in signoff/pending.
     - stability at ss_cold, extracted; function and input at ss_cold in
       signoff run with C1 at 3.4 pF.
   * - Input loop gain 33.6 dB at tt with the first drawn cell.
     - GX ran on a track across the whole 600 um strip, and C1 sat at the
       far end from RB1.
     - RB1, M17, M9, MB1 and M7 placed together and C1 drawn over them.
     - stability at tt, extracted.

3. Model, sequencer and flow
----------------------------

The failures below were met while building the model bench, the self-test
sequencer, its flow and the d_cosim bench. Each run named is a `signoff sim`
of the bench at tt unless another corner is given.

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - Failure
     - Cause
     - Fix
     - Run that showed it
   * - The pinned copy of the model bench sat 976 mV off the transient, with
       AN3 at VDD and AP3 at VSS.
     - The copy's cascode and sink loops are split at their Tian probes, and
       the deck kept only the probes of the input loop, so the auxiliary
       amplifiers drove nothing.
     - Every series probe of the stability bench is kept in the model deck.
     - model bench, pin error in model_nodes.txt.
   * - .noise stopped with 'ac input not found'.
     - The noise input sources had no AC value.
     - Each carries ac 0, raised to 1 only around its own .noise run.
     - model bench.
   * - The rppd share of a bias line came out at 3.9e7 %.
     - For OSDI devices ngspice 45 prints the input-referred figure on the
       instance's own line of the integrated noise, while the lines of its
       noise sources are right.
     - The share is summed over the source lines of each rppd instance.
     - model bench, model_noise_bias_devices.txt.
   * - The fourth-order Runge-Kutta step of the GX node had to be below
       1 ns, which made a 10 kHz record take minutes.
     - C_GX/gm is a few ns against periods of 1 us to 100 us, so the node is
       stiff.
     - BDF2 with a Newton solve at each step and 1024 points a period.
     - model THD at 10 kHz and 50 uA.
   * - With MP7 at 4 IB the stability bench gave no value: the input loop's
       phase was -45 deg at 1 kHz.
     - The GX sink carries a third of its current, so r_GX triples and the
       GX pole falls below the first frequency of the sweep. The measurement
       took any start phase beyond 30 deg for a reversed loop.
     - The start phase must lie inside ±90 deg, which still rejects a
       reversed loop. A sweep from 10 Hz was tried first and read 115 deg at
       10 Hz, where the 1 GH charge pins take part, so the sweep starts at
       1 kHz again.
     - stability with tests/faults/mp7_ratio_4ib.patch applied.
   * - With MP7 at 4 IB the model bench's copy found no operating point.
     - The bias generator alone, for the noise of its lines, shared the
       deck with the copy, and the joint operating point did not converge.
     - The bias generator runs in its own deck, benches/model_bias.sp.
     - model bench with tests/faults/mp7_ratio_4ib.patch applied.
   * - The model's wake-up is 0.4 us shorter than the transistors' (1.09 us
       against 1.49 us at tt).
     - After RSTS falls the output rings through about -75 uA and settles
       with a tail of about 0.15 us that no small-signal loop carries. Its
       source was not found.
     - Open. The datasheet states both figures.
     - model bench.
   * - At 85 C and 1.08 V (tt) the model's THD lay 5.0 dB from the
       transistors' (-47.8 dB against -42.8 dB) and its gain error was
       -0.19 % against -1.34 %.
     - The GX sink leaves its range at -50 uA there and loses up to 1.07 uA
       into GX, while the model held the loss at GX as one resistance read
       at 1 kHz.
     - The static loss at GX is a table read on the DC ramp, less the
       current into C_GX. The gap is now 0.27 dB (-43.1 dB against
       -42.8 dB) and the gain error -1.21 % against -1.34 %; at tt the model
       is unchanged (0.98 dB).
     - model --corner tt --at vdd=1.08 --at temp=85.
   * - At ss_cold the model bench's copy found no operating point.
     - The sensor source of the unpowered follower starts at +10 uA, which
       the operating point pushed into its dead input.
     - The source is set to zero before the copy is solved, as the enable
       source already was.
     - model --corner ss_cold.
   * - The model bench took 17.9 min of its 20 min time-out in a run of
       .ci/run on a fresh clone (43.5 min in all on that host).
     - Its three decks ran one after another: the copy deck 9.5 min, the
       bias deck 0.1 min and the THD deck 8.1 min.
     - The decks are independent and run side by side: 9.0 min for the
       bench alone at tt (signoff sim model), model_thd unchanged (1.30 dB).
     - .ci/run (model bench at tt).
   * - BUSY was low and DONE high during the last STROBE.
     - Both were decoded from the end of the last dwell, one clock ahead of
       STROBE.
     - BUSY follows the waiting and running states and DONE the finished
       state, so DONE rises the clock after the last STROBE.
     - seqtb (544 failed checks before the fix).
   * - A START held high across a reset started a pattern at the release.
     - The START edge detector was reset to 0.
     - It is reset to 1, so START must be seen low once after the reset.
     - seqtb, reset in step 4 with START high.
   * - The flow added 71 hold buffers, 37 % of the cell area.
     - The SDC gave the hold check the 0.5 ns setup uncertainty.
     - Hold uncertainty of 0.1 ns, since jitter moves launch and capture
       together; 38 buffers remain.
     - flow.
   * - Hold slack was 0.097 ns after the 5 % derate.
     - The flow repairs hold without the derate.
     - HOLD_SLACK_MARGIN of 0.2 ns; hold slack 0.186 ns.
     - flow.
   * - The kit's KLayout DRC script exited 1 on a layout with violations and
       on a broken run alike.
     - The script returns 1 whenever it finds a violation.
     - flow/run.sh accepts exit 1 only with the script's own list of
       violated rules in its log, and counts the markers from the report.
     - flow on a deliberately broken layout.
   * - In the selftest bench each step lasted 25 clocks and STROBE never
       came.
     - The adc_bridge reads unknown between its two thresholds, so each
       clock edge reached the RTL as 0, X, 1, which counts two rising edges.
     - Both thresholds at VDD/2.
     - digital-only ngspice deck of the sequencer.
   * - RDY never rose in the selftest bench.
     - ngspice node names ignore case, so the logic nets rdy, ten and tsgn
       were the follower's RDY, TEN and TSGN.
     - Logic nets carry a ``d_`` prefix.
     - selftest.
