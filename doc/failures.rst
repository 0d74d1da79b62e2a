Design failures
===============

Each failure met while building the lane, with its cause and the fix. Figures name the run that showed them.

1. Benches and tools
--------------------

1.1 Kit cells rejected by ngspice
   The kit's standard-cell netlists name transistors ``M...`` and give each a ``W``. ngspice binds neither to the
   OSDI BSIM-CMG model ("incorrect model type", then "unknown parameter (w)"). Fix: ``knitphase.spice.kit_cells``
   writes a copy of the cells a bench uses into the run folder, with the devices renamed ``N...`` and ``W`` dropped.

1.2 Time step too small behind kit buffers
   With the TX phases behind kit ``BUFx4`` cells and a maximum step above 1 ps, the pulse bench stopped with
   "Timestep too small" at an inner node of the buffer (its extracted parasitics are tiny and stiff), with both
   the trapezoidal and the Gear method. With a 1 ps maximum step the bench ran, but at 7.6 s per simulated ns.
   Fix: bench phases, data and codes come from sources with 15 ps edges behind 100 ohm or 1 kohm, and the
   maximum step is 4 ps. The pulse bench then runs at 3.6 s per ns at tt.

1.3 Analysis run twice
   In batch mode ngspice runs the deck's ``.tran`` again after a ``.control`` block's ``run``, which doubled the
   channel check's run time. Every control block now ends with ``quit``.

2. Channel
----------

2.1 Zero-valued skin branch
   The skin-effect fit gave one R-L branch with R = 0 and L = 0. ngspice replaced the resistor with 1e-12 ohm and
   the pulse came out 4 % low. Fix: the branch corners were moved, and the generator refuses a zero branch.

2.2 Slow and overflowing network solutions
   SciPy's matrix exponential over 3000 frequencies took 58 s, and the ladder's chain matrix raised to the 40th
   power overflowed above its cut-off (|S21| about 1e42). Fix: a modal solution of the line (0.3 s, equal to the
   exponential within 1e-13), and cascaded admittance matrices for the ladder.

2.3 Unphysical first parameter sets
   A 15 mm trace with sqrt(f) loss fitted down to 30 MHz gave 1.9 nH/mm of internal inductance and 58 ohm at
   4 GHz. A transition-shaped skin model left an external delay of 4.2 ps/mm, which no organic dielectric gives.
   Fix: a 20 mm trace, sqrt(f) fitted above 1 GHz only, and ideal L and C set so that Z0 and the delay hold at
   4 GHz.
