Design review
=============

The plan was reviewed against the specification before any circuit was drawn.
Each case of the first two reviews was found by reading the plan through; no
circuit was simulated for them, except the nominal butterfly runs of a generic
cell behind R15. The plan was fixed before design started. The third review
read the landed design netlist by netlist and ran its CI, its active bench with
a supply on each block and its butterfly curves once. The last column names
the test or run that covers each case, or the part still to be built that
will.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - serious
     - A model that sums decode, word line to split and sense to output, but leaves out the clock and register path, reads 2.5 ns against 3.0 ns on transistors at ss_cold (17% error).
     - The model's read is the sum of clk to ``wle``, ``wle`` to ``sae`` through the replica column, and ``sae`` to ``dout`` into 10 fF. The split at ``sae`` is the model's validity condition. It is the smallest split of the macro, a read of 1 on column 15 (next to the replica bitline) right after a read of 0 on that column, and the segments come from the same read.
     - ``model`` bench at the five corners (row ``model_access_agreement``, ``make model_params``), and tests ``model-sum-1`` to ``model-sum-5`` with known segment times.
   * - R2
     - serious
     - If the inverse pass is read in ascending order, the last read of the first pass and the first of the inverse pass both give ``1010``, so ``dout`` has no edge and the access measure fails.
     - The inverse pass is written and read in descending row order. Access is measured only on bits that change, and data is strobed 1 ns before the next edge.
     - ``readwrite`` (``tcl/readwrite.tcl`` counts every output edge that never came, and prints no ``access_ns`` if one is missing). Tests ``access-1`` to ``words-2``.
   * - R3
     - serious
     - With one word a row and data set by row parity, a column select that ignores ``addr[1]`` or a predecoder that ignores ``addr[4]`` passes, because the word is written and read through the same wrong cell.
     - Rows 2k and 2k+1 share a column position (``benches/pattern.txt``), so dropping ``addr[2]`` makes two words of different data collide on one cell. Aliases of the other address bits cannot be caught by a row-parity checkerboard and are left to ``march_cosim``, which uses two rows by four positions.
     - ``make model_aliases`` and test ``model-aliases-1``: the checkerboard catches ``addr[2]`` tied either way and misses the other ten, each printed with its reason.
   * - R4
     - serious
     - Transparent-low input latches open at the falling edge, while the word line is still falling, so a short word-line pulse can copy one row into the next.
     - Rising-edge flip-flops clocked from the first clock stage. ``wle`` rises after the decode has settled and gates the row NANDs, the column selects and ``wre``.
     - ``readwrite`` prints ``wl_leak_max_mv``, the highest unselected word line in any cycle, at every corner.
   * - R5
     - serious
     - A ``sae`` delay made by an inverter chain from ``wle`` slows less from tt to ss_cold than the word-line path, so a 160 mV split at tt becomes about 60 mV at ss_cold.
     - ``sae`` is timed by a replica column on a dummy word line at the far end of the row.
     - ``readwrite.split_mv`` at the five corners.
   * - R6
     - serious
     - A slip planted in the bit-cell schematic stops reaching any simulation once the cell is drawn, kind ``models`` has no DRC or LVS, and a fault cannot name a goal.
     - Circuit faults go into periphery blocks that stay schematic. The layout fault goes into the configuration of the drawn array. The model fault is a replica slip caught by the model's agreement row.
     - ``signoff run`` reports each ``[[fault]]`` caught. The periphery fault, the layout fault (in ``signoff/sram_array.toml``), the model fault (``tests/faults/sense_enable_from_dummy_wordline.patch``) and the logic fault (``tests/faults/march_element_order.patch``) are planted.
   * - R7
     - serious
     - A March element run in the wrong address order passes on a memory that is fault-free or has only stuck-at faults.
     - The self-test bench's own memory injects coupling faults with the victim above and below the aggressor, and compares the operation trace with a reference.
     - ``bist_bench``, with the 31 faults of ``tests/cases/bist_faults.txt`` and the planted reversal of down(r0,w1).
   * - R8
     - serious
     - CI came to about 335 core-minutes, past the 120-minute limit on 2 cores.
     - One butterfly bench prints both margins, one whole-macro transient of at most 7 minutes, the model's transistor read at most four cycles, the offset search at most 8 steps.
     - ``.ci/run`` prints the CPU time of each bench and the wall time of each configuration.
   * - R9
     - serious
     - A 40-sample estimate of mean minus 6.4 sigma spreads by about 0.74 sigma, so a design on a 200 mV mean and 15 mV sigma reads 104 mV as a point estimate but 70 mV at its lower 95% bound.
     - Budgets at the lower 95% bound: read mean at least 250 mV with sigma at most 15 mV, write mean at least 500 mV with sigma at most 30 mV. Cell devices sized from 40-sample runs.
     - ``make margins_300`` at sf_hot and ff_hot.
   * - R10
     - serious
     - A cell or latch never written rests at its symmetric point in a transient and draws 20 to 40 uA at ff_hot.
     - Every cell, flip-flop and latch starts from an ``.ic``, and standby current is taken after a known write.
     - ``standby`` at ff_hot.
   * - R11
     - minor
     - A reset test that holds the macro model sees ``dout`` unknown after reset, since the macro has no reset.
     - The reset test covers the controller and the muxes alone.
     - ``bist_reset``, in test mode and in functional mode.
   * - R12
     - minor
     - One set of column selects cannot drive both the PMOS read mux and the NMOS write mux.
     - Both polarities are generated (``csel`` and ``cselb``).
     - ``readwrite``.
   * - R13
     - minor
     - The droop floor left out the macro's own peak current through 10 ohms.
     - The pin is fed through 10 ohms in the droop bench, so the macro's own current adds to the 180 mV droop.
     - ``droop`` at every corner.
   * - R14
     - minor
     - About 150 um of standard-Vt PMOS is off in the periphery, which exceeds 0.5 uA if it leaks more than six times the kit cells' high-Vt PMOS.
     - Off currents of both device types were measured at ff_hot before sizing.
     - ``standby`` at ff_hot.
   * - R15
     - serious
     - The read margin of a 6T cell is lowest at sf and 85 C, so a cold sf corner would miss the worst case.
     - The sf corner is hot (1.62 V, 85 C) and the fs corner cold (1.62 V, -40 C).
     - The butterfly rows at the five corners.

Second review
-------------

A second reading of the plan found two more cases. Neither was simulated when it
was found.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - S1
     - serious
     - Rows that need the extracted cell and array could pass on schematics, and an extracted array without the replica column would let ``sae`` fire early.
     - The benches must take the extracted cell and array once they are drawn, and the replica column keeps its wire load until it is drawn with the array.
     - ``signoff/sram_array.toml`` (DRC, LVS, extraction and the array's leakage), and the layout keys of ``signoff/sram64x4.toml``, through which ``butterfly`` reads the extracted cell and every whole-macro bench the extracted array with its replica column and dummy row.
   * - S2
     - serious
     - With the chip disabled and the clock stopped high, precharge is off and the bitlines and sense nodes float, drift to mid-rail within microseconds at ff_hot, and draw crowbar current in the output latch.
     - ``pch_b`` is held low in every disabled cycle at either clock level, and the sense inputs have their own precharge on ``pch_b``.
     - ``standby`` parks the clock high and then low for 10 us each; the rows ``standby_clock_parked_high`` and ``standby_dout_hold`` at ff_hot, with ``standby_leakage``.

Third review
------------

The landed design was read netlist by netlist, its clean-clone CI was run
once, its active bench was run with a supply on each block, and its butterfly
curves were measured again with a second margin code.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T1
     - serious
     - Active current was 149.79 uA at tt against 150 uA. ``sae`` came about 0.62 ns after ``wle``, when the bitlines had swung fully (split 787 mV at tt), so the replica did not set the sense time.
     - The dummy word line is enabled four inverters after the delayed clock (``dwle``), ahead of ``wle``, so that the replica's detector and the ``sae`` driver are hidden behind the word-line path, and four replica cells set ``sae`` at a split of 190 to 270 mV at the five corners. The read mux opens with ``dwle``, the read word line ends at ``sae``, ``wle`` gates the four low predecode lines instead of 16 row drivers, the registers share the clock generator's two phases, and the write mux and dummy word line switch only when they serve. A write no longer leaves the sense outputs in crowbar.
     - ``readwrite.split_mv`` at the five corners, ``active`` at tt on the extracted array, ``make active_blocks``.
   * - T2
     - serious
     - The active stimulus changed the address every second cycle, never toggled ``addr5``, and read the word just written.
     - Writes of address 21 alternate with reads of address 42, so every address, data and ``wen`` pin changes at every cycle, over 16 cycles after two to settle. ``make active_blocks`` prints each block's current and the total at ``reltol=1e-4``.
     - ``active`` at tt; ``make active_blocks``; ``tests/stimulus.test``.
   * - T3
     - serious
     - ``sense_offset`` stood a resistor in for the read mux, held ideal bitlines, sat at vdd - 75 mV and drove ``sae`` with an ideal edge.
     - The real precharge, column mux, 16 extracted cells a bitline, the sense amplifiers with their output latches, and ``sae`` from ``sram_sense_driver``. One bitline stays at the supply and the other starts lowered by the differential from ``.ic``, with precharge off, so the latch kicks back into the real column.
     - ``sense_offset`` at the five corners, 40 samples.
   * - T4
     - serious
     - The checkerboard touched 16 of 64 words and read each once, so a half-selected flip or a destructive read passed.
     - ``disturb`` and ``disturb_droop`` write row 9 word by word over an alternating background and read the other three words twice after each write, 30 cycles.
     - Rows ``disturb_words`` and ``disturb_droop_words`` at the five corners, on the extracted array.
   * - T5
     - serious
     - A poly word line across 16 columns lags by about 0.6 ns at its far end, and ``pch_b`` could fall under a far end still up.
     - Word lines and the dummy word line run in metal 2 across the drawn row, about 41 ohm and 47 ohm. In a write, where only the delayed clock holds precharge off, a weak pull-down in the enable gate and slow pull-ups in the hold gate delay the start of precharge.
     - ``readwrite.precharge_margin_ns`` at every corner (row ``precharge_after_wordline``, at least 0.1 ns).
   * - T6
     - minor
     - In ``droop`` the pins were driven from the undrooped supply.
     - The stimulus carries logic levels, and ``droop`` and ``disturb_droop`` scale them by the drooping rail.
     - ``droop`` and ``disturb_droop`` at every corner; ``tests/stimulus.test``.
   * - T7
     - minor
     - ``scripts/leaf_cells.tcl`` typed out nine leaf schematics.
     - Every leaf schematic is kept by hand with the reasons for its sizes beside the devices, and the writer is gone.
     - Reading the schematics.
   * - T8
     - serious
     - A leaf that placed ``sram_bitcell`` brought a schematic copy of it into every whole-macro run, ahead of the extracted cell.
     - The replica cells are drawn in the array, so no leaf places another cell. The build fails when a leaf netlist defines another subcircuit, and CI fails when a bench log holds "redefinition of .subckt".
     - ``tests/leaf_netlists.test``; the single-definition check of ``.ci/run``.

Fourth review
-------------

The landed macro was read netlist by netlist and its clean-clone CI was run
once. ``readwrite`` was repeated with the sense amplifiers' latch nodes, the
replica bitline, the dummy word line and the bitlines of columns 12 to 15
saved, and a random-data write and read of all 64 words was run outside the
project at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - T9
     - serious
     - The worst read had no sense margin. Random data misread stored 1s on column 15 at tt, ss_cold and fs_cold. At ff_hot the replica bitline fell by the whole supply just before ``sae`` and pulled ``bl15`` the wrong way, ``sae`` reached the tail's threshold 46 ps after the word line, the latch nodes held -18 mV while the reported split at ``sae``'s 50% point was 133.5 mV, and the offset bench let its input settle on the latch for over 1 ns. The sense inputs also swung by about 75 mV well before ``sae``, from the data register switching in a read.
     - A grounded metal 1 track shields ``rbl`` from ``bl15``; one pulling replica cell sets ``sae`` later, so the split has built on the latch nodes; the high-side hold stacks have their data gates at the supply. The split is measured on the latch nodes where ``sae`` brings the tail device to 100 nA a square (its level taken from a probe of the tail device in each whole-macro deck), and ``sense_offset`` refers its offset to the same nodes and instant with its input arriving as in the macro's read.
     - ``readwrite``, ``droop``, ``disturb`` and ``disturb_droop`` print the least latch-node split over every read at the five corners, and ``readwrite.split_mv`` feeds the sense-margin goal; ``sense_offset`` at the five corners, 40 samples; ``make sense_read_mc`` (40 mismatch samples of the worst read on the whole macro); ``make random_words``; tests ``split-1`` to ``split-5``, ``tail-1`` to ``tail-4``.
   * - T10
     - serious
     - CI ran 4,416 s on 8 cores on about 24,300 CPU-s, so a 2-core machine would need over three hours against CI's 120 minutes.
     - The model bench stops as soon as the transistors read a wrong word, so the planted sense enable fault no longer runs it whole at five corners. ``signoff`` starts the benches in the order of their first rows, the locked rows first, so the configuration cannot put the long runs first. Fewer time points a cycle were sought in the solver's settings and the stimulus' edges, but every setting that saved more than a few percent moved the latch split or the access past the stated tolerance (Design failures, "CI over its 30 minutes"), so the cost of a cycle stands. A CI run failed when a ``droop`` run passed its 40-minute time-out with every core busy, so the whole-macro benches have 60 minutes. A cheaper operating point (only ``q`` of each cell set, gmin stepping at once) moved single reads past the stated tolerance and was not taken (Design failures, "A bench time-out in CI, and the operating point").
     - ``.ci/run`` prints each bench's CPU time and the total; ``ci_run_time`` stays in ``signoff/pending`` with the figures of the clean-clone run and the attempts, since the total is above 13,000 CPU-s.
   * - T11
     - serious
     - The model's validity condition used the split of T9, so the model read a valid word where the transistors could not sense at 6.4 sigma.
     - The model bench takes the latch-node split of the fixed measure, and the sense-amplifier offset of the new ``sense_offset``.
     - ``model`` bench at the five corners; tests ``model-function-3`` and ``model-function-4`` (a split just below and just above the condition), ``model-path-1`` to ``model-path-5``.
   * - T12
     - serious
     - March C- with solid backgrounds cannot see a read that returns the previous output, and never sets two bits of one word against each other.
     - Not yet built: data backgrounds that change between consecutive reads and between neighbouring bits come with the next work on the self-test logic.
     - ``bist_bench`` lists the miss as ``no_cell_reads_last``; ``march_data_backgrounds`` stands in ``signoff/pending``.

Fifth review
------------

The plan beyond the specification (the CI budget, the drawn periphery and the
later steps) was read against the specification, the signoff notes, the
landed netlists, layout scripts and configurations, and the design failures.
Nothing was simulated for it; one sum of extracted capacitance per net was
taken from the landed array's extraction. V3 to V8 belong to parts that are
not built yet, so each stands in ``signoff/pending`` until its part lands.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - Case
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - V1
     - serious
     - A CI budget in core-seconds does not follow from the runs. The same decks moved from 37,540 to 47,079 core-seconds with the machine, so a set measured at 36,000 on a quiet machine runs about 6,660 s on a busy one, and the drawn periphery adds devices and capacitance with no allowance.
     - The slowest recorded clean-clone run (6,947 s) is the baseline. The cost of a change is counted in the Newton iterations and time points of every whole-macro run, which do not move with the machine, and ``.ci/run`` prints them. The benches whose rows count words run at a faster setting, taken only with a run of the same deck at both settings at every corner. Every later step adds at most 5% to each whole-macro run, and no step lands whose clean-clone CI exceeds 6,600 s.
     - ``.ci/run``'s table of core-seconds, iterations and time points, with a line for each whole-macro run; tests ``iterations-sum`` to ``garbled-counts-fail``; the comparisons and the clean-clone run in Design failures, "Faster settings of the words-only benches".
   * - V2
     - serious
     - Dropping the model bench's own offset samples, as work done twice, would make it read the folder of ``sense_offset``. Under the planted sense enable fault, which reruns ``model_access_agreement`` alone, no ``sense_offset`` run exists, so the row would fail for lack of data and the fault would count as caught whatever the circuit did.
     - The model bench keeps its 40 offset samples, and their cost is counted in the CI table.
     - The planted sense enable fault, caught by a wrong read on the transistors in the model bench's own run.
   * - V3
     - serious
     - The planted circuit fault edits the row driver's schematic. Once the row driver is drawn, ``standby`` simulates its extraction, the fault reaches no bench, and the configuration fails on an uncaught fault. The sense enable fault dies the same way once the control block is drawn.
     - Not built yet. A circuit fault goes into a block that stays schematic, or becomes a patch of the drawn leaf's layout script built by Magic.
     - Every ``[[fault]]`` caught by ``signoff run`` on the drawn core; ``drawn_periphery`` stands in ``signoff/pending``.
   * - V4
     - serious
     - Each drawn leaf extracted alone simulates no coupling between abutted parts. The replica bitline leaves the array beside column 15's precharge and mux, where every 10 um gives back about 0.36 fF, roughly 9 to 16 mV the wrong way, and neighbouring word-line driver outputs sit 0.48 um apart.
     - Not built yet. The core is listed with its layout in the models configuration, so every bench reads its flat extraction, and the grounded shield continues down slice 3 as far as the replica bitline runs.
     - ``readwrite`` and ``random_words`` on the core's extraction, with the least split on column 15 printed; ``drawn_periphery`` in ``signoff/pending``.
   * - V5
     - minor
     - A mirror of the sense amplifier about the slice's centre maps ``bl`` to ``bl``, not ``latch`` to ``latchb``, and ``sbl`` collects over 20.25 um against 15.05 um for ``sblb``, so an offset row on the amplifier alone reads near zero whatever the slice does.
     - Not built yet. The systematic offset is measured on the extracted slice with its real column, and ``sense_offset`` runs on the extracted slice.
     - A systematic offset run of the extracted slice at every corner, with no mismatch; ``drawn_periphery`` in ``signoff/pending``.
   * - V6
     - minor
     - With capacitance-only extraction a word line is one net, so a far-end row on the row driver cannot fail.
     - Not built yet. The row driver's row is the word-line rise into the array's extracted word line.
     - The row driver's configuration; ``drawn_periphery`` in ``signoff/pending``.
   * - V7
     - minor
     - ``benches/sense_column.spice`` keeps 2 fF of bitline wire and 12 fF on ``sae`` as in the macro's wire loads, which the drawn slice removes, so the offset bench's timing drifts from the macro's and the sigma that feeds the sense-margin goal comes from another column.
     - Not built yet. The offset bench loses the same loads in the same change, and its timing match is recorded again.
     - The recorded match of the offset bench's word line to tail's level against the macro; ``drawn_periphery`` in ``signoff/pending``.
   * - V8
     - minor
     - A Liberty view cannot be judged in ``signoff/sram64x4.toml``, whose limits set ``models.no_liberty``, and figures from the model, which agrees only within 15%, are too loose for an arcs check that holds delays within 5% or 2 ps.
     - Not built yet. The Liberty view is characterised from transistor runs of the extracted macro in a configuration of its own, budgeted like any other run.
     - That configuration; ``macro_views`` stands in ``signoff/pending``.
