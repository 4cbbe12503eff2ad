Design review
=============

The plan of the channel was reviewed before any circuit existed, and again in a
second round that read the plan and the specification only. Each case below was
found by working a concrete case through the plan. The table keeps the failing
case, its severity, the fix or the reason for none, and the test or run that
covers it. The first round's findings (DR-1 to DR-11) and their status are kept
in the project's review table.

.. list-table:: Second round
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R2-1
     - The pseudo-resistor wells form reverse-biased n-well to substrate
       junctions, and a four-terminal MOS model has none. Their leakage flows
       into the TOhm summing nodes, grows about 300 times from 27 C to 70 C,
       and was never simulated.
     - medium
     - Every stack well now carries a well-to-substrate diode in the netlist
       that the benches simulate, sized as the drawn well (about
       1.6 x 10.8 um). The kit has no plain n-well diode, so its deep n-well
       diode stands in.
     - Every bench of the channel; ``ac`` prints ``|V(x) - V(out)|`` of each
       summing node, and the rows ``summing_node_*`` hold it to 50 mV at
       every corner.
   * - R2-2
     - The start-up criterion could be met while the pseudo-resistor gates are
       still held at vss: supply current, output common mode and the summing
       nodes settle, but the channel has no gain. The ``ac``, ``noise``,
       ``thd`` and ``tone`` benches all start from an operating point, where
       the hold is already released.
     - high
     - The ``startup`` bench also requires both gate biases to reach their
       operating-point values, judges every criterion over the whole window
       including the release, and then passes a 1 kHz tone through the same
       transient.
     - ``startup.t_start_ms`` (row ``startup``) and
       ``startup.gain_after_start_db`` (row ``startup_gain``).
   * - R2-3
     - In the AP range an LFP of up to 8 mVpp from the same electrode receives
       the full gain of 400 (the PGA's f_L lies far below 100 Hz) and drives
       the PGA outputs to the rails, which hides the spikes riding on it. No
       AP bench applies a large LFP.
     - high
     - Open. A bench now drives a 1.25 kHz spike tone on a 100 Hz LFP in
       the AP range: at tt the spike gain holds within 1 dB up to 1 mVpp of
       LFP and falls 7.5 dB at 8 mVpp, where the PGA's NMOS cascodes leave
       saturation. Raising the AP-range PGA f_L towards the band edge, as far
       as the settled THD allows, is the intended fix.
     - ``make overload``; listed as open on the pending list
       (``ap_lfp_overload``).
