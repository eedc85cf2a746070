Crossed corners
===============

The locked corners take process, supply, temperature and the passives together: tt at 1.8 V and 27 C, ss at 1.62 V and -20 C with high resistance and capacitance, and ff at 1.98 V and 85 C with low resistance and capacitance. The specification's ranges also allow the crossings between them, so each bench is run once more, outside CI, at eight of them. ``make crossed`` runs the loop, startup, tails, psrr and trim benches at these corners through ``benches/crossed.toml``, which includes signoff/reuref.toml and adds the corners. The match bench has only its mismatch row, which runs at tt, so it has nothing to judge here.

======================= ======= ========== ====== ==================
Corner                  Process Supply (V) Temp.  Resistors and caps
======================= ======= ========== ====== ==================
ss_hot_low              ss      1.62       85 C   high
ss_cold_rlow            ss      1.62       -20 C  low
ff_hot_low              ff      1.62       85 C   low
ff_cold                 ff      1.98       -20 C  low
ff_hot_rhigh            ff      1.98       85 C   high
ff_hot_low_rhigh        ff      1.62       85 C   high
sf_cold                 sf      1.62       -20 C  high
fs_hot                  fs      1.62       85 C   low
======================= ======= ========== ====== ==================

Rows with ``at`` settings override the corner's supply or temperature, so the loop bench reads the same at ff_hot_low and ff_cold, and the trim bench (which trims at 27 C and sweeps -20 to 85 C) reads the same at ff_hot_low and ff_cold, and at ff_hot_rhigh and ff_hot_low_rhigh.

Results
-------

The figures are from ``make crossed`` on the netlists of commit 76de84e (with the power-down mode, the W 13 L 10 mirror units and the four-unit bit 3 legs), with reuref_ptat and reuref_mirror extracted and the other blocks as schematics. Each cell gives the worst value, or the range, over the bench's runs at that corner. The wake, noise and admittance benches are not run at the crossings.

================= ========= ========= ========== ============= ========= ========= ==========
Corner            Phase     Ripple    Tail after Branch after  Drift     Step      Reach past
                  margin    (%)       power-up   trim (%)      (ppm/C)   (%)       50 uA (%)
                  (deg)               (%)
================= ========= ========= ========== ============= ========= ========= ==========
ss_hot_low        74.8      0.49      +0.67      +0.44..+1.10  36        2.154     2.85
ss_cold_rlow      72.2      0.27      -0.12      -0.61..+0.22  52        2.158     -0.06
ff_hot_low        71.1      0.38      -0.12      -0.17..+0.48  39        2.155     2.18
ff_cold           71.1      0.27      +0.35      -0.17..+0.48  39        2.155     2.18
ff_hot_rhigh      73.0      0.30      +0.61      +0.01..+0.71  43        2.152     0.54
ff_hot_low_rhigh  73.0      0.39      +0.43      +0.01..+0.71  43        2.152     0.54
sf_cold           75.1      0.25      -1.20      -1.29..-0.49  51        2.159     1.20
fs_hot            63.6      0.54      -1.05      -1.09..-0.47  34        2.152     0.62
================= ========= ========= ========== ============= ========= ========= ==========

Start-up settles to within 0.001% at every crossing, and the trim span is 16.07% or more. Every row that these benches judge holds at every crossing. The project row trim_reach, already out of reach at the locked corners, reads less here: where the transistors and the resistors pull the same way (ss with low resistance, fs with low resistance), the untrimmed tail is up to 20.8% high, and code 0 leaves it at 50.03 uA (ss_cold_rlow).

What the first run found
------------------------

The first run of ``make crossed``, on the netlists before the amplifier's bias was changed, missed two rows at fs_hot and one at ff_hot_low.

- phase_margin read 43.9 degrees at fs, 85 C, code 0. At fs and 85 C the amplifier's second-stage PMOS (XMO) was 52 mV into triode, because its source-drain voltage is the pass units' Vsg, the input pair was 64 mV into triode under a folding node at 0.51 V, and the load cascode XMLCA was 8 mV from the edge. The loop's DC gain fell from 110 to 64 dB. Putting XMO alone in saturation (W 16) lifted its gate and put XMLCA into triode, and the phase margin fell below zero, because Cc feeds the current buffer through XMLCA. The fix raised the pass units' and CTAT copies' Vsg (W 4 L 8, four times the current density at the same area), widened the folding sinks (W 24 L 8) so folda can sit lower, shortened the ncas diode (L 10), and narrowed XMO (W 3 L 4). Every amplifier device is now 60 mV or more into saturation at fs and 85 C, and the worst phase margin at the crossings was then 64.2 degrees (63.6 degrees on the present netlists).
- supply_ripple read 1.55% at fs_hot and 1.00% at ff_hot_low, both at 500 MHz. VDD reached the tail cascodes' gate line IBIAS through the junction and overlaps of its PMOS feed in reuref_sum (7 to 11 mV/V near 500 MHz), and the cascodes passed it to the tails. A 3.4 pF NMOS capacitor on IBIAS in reuref_sum brought the worst to 0.55%.

The IBIAS feed's cascode XMIcas still sits 0.12 V into triode at fs and 85 C, because the narrow bias diode puts IBIAS high. It only sets the cascodes' gate voltage, which needs no accuracy, and the capacitor now holds the line, so it was left.
