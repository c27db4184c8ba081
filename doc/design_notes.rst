Design notes
============

Each note records a failure met while building the first cut, with its cause and the fix.
They are grouped by block and kept in the order they were found.

Benches and measurement
-----------------------

Cold operating point of the whole analog section
   A plain ``.op`` of ``braze_analog`` ran for 3.5 minutes and ended with every node at NaN.
   The reference has a zero-current state, and gmin and source stepping wander between it and
   the working point. We now power the circuit up from all nodes at zero in a short transient
   (``benches/settled.py``), and give every node's end voltage to the AC analysis as a
   ``.nodeset``. The analysis then starts at the state the macro really reaches, and a start-up
   failure shows up as a failed row instead of a false operating point.

Raw-file reader off by one variable
   The first reader of the settling run's ASCII raw file matched variable lines with a regular
   expression that also caught a wrapped line, so every node after it took its neighbour's value
   (``m3`` read 3.3 V). The reader now takes the variable count from the file's header, parses
   the listing line by line and refuses a file whose counts disagree.

Calibration logic and its co-simulation
---------------------------------------

Parameters in ``.meas`` inside ``.control``
   ngspice does not expand ``{param}`` there ("cannot evaluate right hand side"). The logic
   bench exports the values with ``.csparam`` and reads them as ``$&name``.

Comparison operators in ``let``
   A ``>`` inside ``.control`` is taken as output redirection, so the line failed without an
   error. We use ``gt`` and ``eq``.

Output flip-flops not randomised
   Verilator left flip-flops that are also output ports at zero while it randomised the rest,
   so the model did not start from a random power-up state. Every output is now driven from an
   internal ``*_q`` register.

Stock Verilator shim
   ngspice 45's shim ignores the model card's ``sim_args`` and frees its Verilator context at
   the end of set-up, leaving the model pointing at freed memory. ``rtl/vlng.mk`` builds from a
   patched copy that passes the arguments (``+verilator+rand+reset+2``, a fixed seed) and keeps
   the context.

``ready`` measured at 7 ns
   The random power-up state had ``ready`` high before the synchronised reset took hold. The
   logic bench measures ``ready`` from 1 us on.

Trial slot one clock longer than planned
   The two-flop synchroniser on ``cmp`` delays the comparator's answer by two clocks, so a slot of
   three clocks decided on the previous trial. Each trial is now four clocks (five for the last
   three), 31 clocks in all instead of 24, which adds 3.5 us to the start-up.

Level shifters
--------------

Negative down-shifter delay
   The NAND of ``braze_lsdn`` switches near 0.6 V, well before the middle of a 10 ns input edge,
   so the measured delay came out negative. The bench now drives 1 ns edges.
