Design review
=============

The plan was reviewed before design work by reviewers who had no part in it, given only the requirements and the plan. Each finding below comes with the case that failed, the change made to the plan and the run that now covers it. No requirement was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 40 12 25 25

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A CML pair driven by a 0.8 V tank is switched for most of each cycle, so the polyphase filter sees 15 to 28% third harmonic. The RC-CR shifts each harmonic differently, which parts the high-pass and low-pass zero crossings by about 0.9 degree per percent of third harmonic (13 to 37 degrees of spacing error).
     - blocks iq_spacing
     - Linear buffer on a 1:4 capacitive tap of the tank, source-degenerated, third harmonic at most 1%. A 1 degree harmonic line in the quadrature budget.
     - Project rows ``buffer_h3`` and ``filter_spacing`` of the ``quadrature`` bench at tt, ss and ff, both unmet and pending (the tank itself carries about 3% third harmonic). The known-answer test of the spacing measurement (filter alone, 5% third harmonic, reads -4.8 ± 0.3 degrees), in ctest, passes.
   * - R2
     - The zero and the ripple pole move with R·C (x0.73 at ff), vprop carries 0.1 to 0.25 pF of varactor and pump capacitance, and Kvi at the lock point need not track Kvp. At ff with Kvp 20% low the first plan reaches 2.6 dB of peaking and 4.2 MHz of bandwidth.
     - blocks peaking, bandwidth
     - Ci of 15 pF, Kvi at least 150 MHz/V, Cr sized for 0.3 pF in total on vprop, Kvp held within ±15%.
     - Project rows ``vco_kvp``, ``vco_kvp_cold``, ``vco_kvp_hot`` and ``vco_kvi`` of the ``vco`` bench. The model bench at every corner is not built yet and stands in the pending list.
   * - R3
     - The search kept the last band that counts fast, so it always landed 0 to 2% fast, and cooling after lock moves the VCO further the same way, out of compliance. The VCO bench judged the nearest band, not the one the search picks. A search ending at band 0 judged ``cal_fail`` on band 1's count.
     - blocks tune_down; false cal_fail
     - Decide at or above target, 256-cycle counts for the last bit, compare the chosen band with its slower neighbour and keep the nearer, judge ``cal_fail`` on the final band's own count, integral reach at least ±3%.
     - The ``vco`` bench judges tune_down and tune_up on the band that the search rule picks (``vcoband``, with its own ctest cases). The logic bench cases are not built yet and stand in the pending list.
   * - R4
     - ``lol`` needed a count difference of two in one 64-cycle window, so a loop slipping once every 2.1 µs read as locked.
     - blocks logic_failures
     - Running sum of count differences over contiguous windows, ``lol`` when it moves by two.
     - Logic bench cases, not built yet (pending).
   * - R5
     - In a single commutator a switching delay shifts the reading by 0.9 degree per ps, and a truncating 5-bit search reads half a step low.
     - blocks monitor_accuracy
     - Two commutators into one averager so their delays cancel, and a half-step offset in the string.
     - Monitor bench, not built yet (pending).
   * - R6
     - R·C is 1.37 times nominal at ss and 0.72 at ff, so the I and Q limiters get inputs about 2.7 dB apart and clip to different depths (0.5 to 1.2 degrees).
     - degrades iq_spacing margin
     - ωRC = 1 at tt, limiter delay may move at most 0.5 degree for ±3 dB of input, spacing and duty at tt and ff kept as project rows.
     - Project rows ``filter_spacing``, ``iq_spacing_nominal`` and ``duty_nominal``, and the figures ``limiter_in_min_mv`` and ``limiter_in_max_mv`` of the ``quadrature`` bench. The limiter still moves its delay with amplitude, so iq_spacing and iq_spacing_nominal at ff are unmet and pending.
   * - R7
     - With Q of 7.5 at 125 °C a 3 mA tail gives 0.55 to 0.65 V of swing, and the tail current moves from 0.53x at slow-cold to 2x at fast-hot 1.71 V, so ss is not the low-swing case and fast-hot pushes the tail toward triode.
     - degrades margin; feeds R2
     - Tail of about 4.5 mA, swing floor judged at slow-cold, tail headroom judged at fast-hot 1.71 V.
     - Project rows ``vco_swing_cold``, ``vco_tail_hot``, ``vco_kvp_cold`` and ``vco_kvp_hot`` (the ``vco`` bench through ``at``).
   * - R8
     - The first plan's run times added up to about 203 CPU-minutes, inside 5% of CI's limit on 2 cores; a 3 µs transistor lock run alone is 17 to 30 minutes a corner.
     - degrades margin (CI)
     - A 1.5 µs lock run, loop runs first, about 165 CPU-minutes.
     - The CPU time of each bench and the whole CI wall time are recorded in the README.
