Second review of the plan: the cases that held
===============================================

A second reading of the plan and the specification (no simulation) raised five cases against
the plan. Each was taken with the first-cut transistor loop (issue 2); this file keeps, in the
project's own words, each case that held for the plan, with what now answers it. The review
table (doc/review.md) keeps the first review's findings R1 to R10.

1. Buffer tail without headroom at the crossing (ss, -40 C)
------------------------------------------------------------

Held. With the pairs driven through emitter followers, the tail sits two V_BE and half a swing
below the top of the swing at each crossing: at ss, -40 C and 2.375 V the kit's npn13G2 needs
0.89 to 0.92 V of V_BE at the buffer's currents (sizing tables, npn at ss -40 C), which leaves
no volts for the tail. The plan's static replica would not have seen the collapse.

Answer: the pairs are driven straight from the load nodes; the followers drive only the outputs;
the replica holds the low level V_sw (0.16 vdda, 0.38 to 0.42 V) below vdda. The array bench
prints ``tail_vds_margin_v``, the least tail V_DS less its vdsat over whole cycles, in every
band at V_LO, V_MID and V_HI, at every corner and both temperature ends; row
``vco_tail_headroom`` (>= 0.3 V) binds it. The price is a small output swing (0.14 to 0.36 V
peak to peak a side), which the phase buffers and the divider's input stage must now take.

2. Follower sinks of lv NMOS above their rating
-----------------------------------------------

Held. A follower's output sits at vdda - V_BE (~1.9 V at ff, 2.625 V) whenever its load node is
high, and stays there with the ring's tail off during the preset: far above a 1.2 V device's
rating, and no row of the plan looked at it.

Answer: the follower sinks (and the tails) are sg13_hv_nmos. The array bench prints
``lv_vmax_v``, the largest voltage between two terminals of any lv MOS in the simulated cells,
with the rings off and on and V_CTRL inside the window, at every corner and both ends (row
``vco_lv_vmax``); above V_HI the replica's input PMOS exceeds the rating. It prints
``sink_vds_margin_v`` for the sinks' headroom (row ``vco_sink_vds_margin``).

3. Lock bit set while the loop slips
------------------------------------

Held for the plan, which gave no lock criterion: a count over 256 reference cycles with an
asynchronous gate must accept 256 +-1, and a loop that slips a cycle every few microseconds
passes it.

Answer (not built yet): the rule is in the logic's description (doc/design/logic.md, Lock
detection): a phase-error flag from the PFD, lock after a stated run of clean cycles, loss of
lock on repeated errors, the same rule in the model. The logic is on signoff/pending.

4. Mode found wrong after lock
------------------------------

Held for the plan, which said what no_band does but not mode_fail, and whose preset retry
would stop the rings with the pump on.

Answer (not built yet): the rule is in the logic's description (doc/design/logic.md, Mode check
after lock, and recovery): locked only after a second check, pump off and V_CTRL held before a
retry from the preset, mode_fail after the last try, returned by the driver as an error. The
logic, the driver and the preset bench are on signoff/pending.

5. Feedback path never run at the band search's frequencies
-----------------------------------------------------------

Held for the plan: the search applies bands far above 2.5 GHz (the top band at V_MID) and no
bench ran the dividers there.

Answer: the fbpath bench runs the whole feedback path on transistors from 1.5 to 6 GHz at every
corner and both temperature ends and prints ``fmax_ghz``, the highest frequency to which it
divides by 16 without a missed edge; row ``fbpath_fmax`` (>= 4.5 GHz, the highest frequency the
search can apply plus a margin) binds it. The logic's SDC is to constrain fbclk at 281.25 MHz
(doc/design/fbpath.md). The array bench prints the top band's frequency at V_MID and V_HI at
each corner, against which that bound is checked.
