Second review of the plan: cases that held
==========================================

Cases from the second review of the plan (issue 7), each with the shortest run that shows it
and where it now stands.  A case that did not hold is not entered here; the closing note of
its issue says so.

Case 1: compliance cannot catch a V_CAS set too high
----------------------------------------------------

:Status: holds; not built yet (the block cascode_bias has no schematic).  The rule is in the
         block's description, ``blocks/cascode_bias/README.md``; the open item is the row
         ``nipstack:fault:vcas_copy_width`` of ``signoff/pending``.
:Plan: architecture section 6.4, fault vcas_copy_width, aimed at the locked compliance row.

What the case says.  A V_CAS copy device cut narrow raises V_CAS.  At OUT = 0.8 V the cascode
then works in triode, but the mirror device under it keeps about 0.8 V across it and stays in
saturation, so the leg's current moves only by the mirror device's own r_o between 0.8 and
2.0 V.  With long mirror devices that is far under the 2 % of the compliance row: the fault
passes, its pending row can never be cleared, and a real V_CAS error of this kind is unseen.

The run.  One n unit of the legs (stack_n: mirror 10/6.5 um, cascode 10/1 um) on its schematic,
at ss_rlow, 125 °C, where the plan's current per unit is highest (18 uA a leg, 4.5 uA a unit).
A reference unit at OUT = 2.0 V sets the shared mirror gate by a servo; the unit under test
has its cascode gate raised by dV_CAS over the nominal (0.4 V above the mirror gate) and its
drain swept from 0.8 to 2.0 V.  Bench ``blocks/primitives/benches/vcas_high_n.sp``; command
``signoff sim signoff/primitives.toml vcas_high_n --schematic --corner ss_rlow --at temp=125
--at iunit=4.5e-6`` on commit 073215e, 2026-12-25.

==========  ===========  ===========  ==============  ================  ===================
dV_CAS (V)  I at 2.0 V   V(M) at      V(M) at 0.8 V   compliance (%)    R_out at 0.8 V,
            (uA)         2.0 V (V)    (V)             (limit 2)         one unit (MΩ)
==========  ===========  ===========  ==============  ================  ===================
0           4.500        0.443        0.439           0.050             190
0.2         4.542        0.595        0.588           0.026             165
0.4         4.559        0.749        0.719           0.055             29.0
0.6         4.569        0.904        0.772           0.178             15.6
0.8         4.576        1.062        0.785           0.311             14.4
1.0         4.581        1.221        0.790           0.422             14.3
==========  ===========  ===========  ==============  ================  ===================

A leg is four such units in parallel, so its R_out at 0.8 V is a quarter of the last column:
47 MΩ with V_CAS right, 7.3 MΩ with V_CAS 0.4 V high, 3.6 MΩ with it 1.0 V high.

Reading.  The compliance figure stays under 0.5 % even with V_CAS 1.0 V too high, four times
inside its 2 % limit: the case holds.  The mirror device's own r_o, (1.22 - 0.79) V over
0.42 % of 4.5 uA, is about 23 MΩ a unit.  R_out at 0.8 V falls by a factor of 6.5 as soon as
V_CAS is 0.4 V high, and a row of at least 20 MΩ a leg at 0.8 V catches the fault there with
a factor of 2.7 to spare, while the right V_CAS passes it by a factor of 2.3 (schematic, one
unit; the block's own margin is to be measured on its extracted netlist).  At 2.5 uA a unit
(the typical current) the same sweep gave compliance of 0.02 to 0.36 % and R_out at 0.8 V of
547 MΩ (right V_CAS) down to 30 MΩ a unit.

The rule taken into the block's description: a binding row of the project's own, rout_08,
each leg's small-signal R_out at OUT = 0.8 V, at least 20 MΩ, at every corner and DC
condition of the locked rout row; vcas_copy_width is aimed at rout_08; the locked compliance
row stays as it is.
