Link model
==========

The link model gives the voltage at the victim slicer input for any bit
pattern, the worst-case eye of each slicer at any sampling phase, and the
decisions of both slicers bit by bit for training. It is built only from the
corner data that the block runs write at one corner (the edge responses at the
slicer input, the coupled responses of one neighbour, the trim delays, the
reference taps and the timing of the lane), so it carries the corner's
transistors and passives without a transistor run of its own. The code is
``stolvo/model.py`` and it uses numpy alone.

We use the model in three places. The blocks bench prints the model's eye
estimate at 1e-15 at the trained codes. The cocotb bench closes the training
loops of the logic around ``ReceiverModel``. The lane compares its transistor
eye with the model's voltage for the very bits that the lane carried.

Edge superposition
------------------

The source follower pulls the line up more slowly than the NMOS pulls it down,
so a single pulse response would misstate one of the two edges. The model
keeps a rising and a falling edge response and adds one for every transition
of the victim. Victim bit n has its boundary at ``t_n = first_bit_boundary_s +
n UI`` and neighbour bit j at ``tau_j = aggressor_boundary_s + j UI``. With
``r(t)`` the rising response less its start, ``f(t)`` the falling response
less its start, and ``c(t)`` the coupled response chosen for each neighbour
edge, the slicer input is::

    v(t) = V_L + g * sum_n [ u_n r(t - t_n) + d_n f(t - t_n) ]
               + sum_neighbours sum_j [ u'_j c_rise,s(t - tau_j) + d'_j c_fall,s(t - tau_j) ]

where ``u_n`` is 1 when bit n rises (``b[n-1] = 0``, ``b[n] = 1``), ``d_n``
is 1 when it falls, and the primed flags are those of the neighbour. ``V_L``
is the start of the rising response, ``V_H`` the start of the falling one,
and g is the line gain (1 for the corner's channel, 0 for a dead line). Every
line is low before its bit 0.

Each response holds its last value beyond its record: ``V_H - V_L`` for a rise,
``V_L - V_H`` for a fall and zero for a coupled response. The edges older than
the record therefore sum to the settled level of the bit they leave, which is
how we evaluate the sum with a fixed number of taps (one per UI of the longest
record, 49 for a 48 UI record).

.. list-table::
   :header-rows: 1

   * - Quantity
     - Source in the corner data
     - Use
   * - ``V_L``, ``V_H``
     - first sample of ``edges.rise_v`` and of ``edges.fall_v``
     - settled levels, checked against ``levels``
   * - ``r(t)``, ``f(t)``
     - ``edges.rise_v``, ``edges.fall_v``
     - victim transitions
   * - ``c_rise,s``, ``c_fall,s``
     - ``coupling.victim_low`` and ``coupling.victim_high``
     - one neighbour's transitions, by victim state s
   * - sample instants
     - ``ck8_rise0_s``, ``trim.ckp_delay_s``, ``trim.ckn_delay_s``
     - sample k of slicer A (k even) or B (k odd)
   * - reference
     - ``reference.ref_a_v``, ``reference.ref_b_v``
     - slicer thresholds per code

**Held rise.** The follower approaches its settled high slowly (at ss the far end
is at 426 mV 3 UI after the rise crosses mid-swing and at 496 mV after 48 UI),
and any later fall cuts that approach off. Superposed as measured, the unfinished
part of every rise is carried into every later bit, so a run of alternating bits
drifts below the low level (the worst-case one at ss came out at -26 mV). The
model therefore holds the rise at its level 3 UI after its crossing and scales the
fall to the same swing, so both edges share one swing. A long run of ones is then
modelled at that level rather than at the settled high, which touches only the
highest one and the start of the fall after a long run. The closed-form tests
build the model with ``rise_hold_ui=None``, which keeps the edges as measured.

**Fall after an unfinished rise.** The follower stops pulling up as soon as the
pull-down turns on, and the pull-down discharges the line much as a current
source does. A fall that starts before the rise has finished therefore follows
the fall response from the point where that passes the level the rise had
reached, rather than subtracting a whole fall from a rise that runs on. With
``F(t)`` the fall above the low level, ``t_on`` its onset (the last sample within
0.5% of the swing) and ``L`` the level of the rise at the onset, the rise term
becomes ``S + F(a + d) - F(a)`` for a fall of age ``a`` past its onset, where
``F(t_on + d) = L`` and S is the swing. Before the onset the rise runs on, and
from ``HANDOVER_UI`` after the fall's crossing on it is the whole swing. A run of
ss transistor decks with a lone 1, a rise and a fall (the edges deck of the lane
run at ss with its bytes changed) gave 148 mV 12 ps after the lone 1's fall onset,
against 169 mV with this rule and 202 mV superposed, and superposition carried
the line 80 mV below ground after the pulse. Without the rule the model's eye on
the ss lane's own bits was 23.5% wider than the transistor eye at the trained
reference, because its lone ones fell too late; with it the widths agree within
11% on that run. The closed-form tests build the model with
``fall_cuts_rise=False``, which superposes every rise whole.

**Coupled tails.** A victim held high recovers from a neighbour's edge through the
driver's bleed resistor only, so its coupled bump can outlast the record (3.9 mV
after 24 UI at ss). When the last 4 UI of a coupled record decay with one sign,
the record is continued by the exponential through the means of their first and
last UI until it is under 0.1 mV. A tail that is flat, grows or changes sign is
refused.

**Victim state.** A neighbour edge couples through the victim's own driver. We
count the victim as held high at neighbour bit j when the victim bit current at
``tau_j`` and the bit before it are both 1. Only then does the settled follower
carry the coupled charge, which is the case the ``victim_high`` run measures
(victim high for at least 4 UI). A low line, or one whose driver is switching
at that bit, is held by a conducting device and takes the ``victim_low``
response.

**End of a held-high residual.** The follower holds a high line weakly, so the
``victim_high`` responses decay slowly (at ss 15 mV is left 10 UI after a
neighbour's rise). The victim's next fall turns its pull-down on and takes the
line to the low level from wherever it started, so that residual does not
outlive the fall. A held-high coupled term is therefore multiplied by the share
of the fall still to come at its next fall boundary ``t_k``::

    s(t) = 1 - f(t - t_k) / (V_L - V_H),   clipped to [0, 1]

and by zero from ``HANDOVER_UI`` = 2 UI after the fall's mid crossing on, where
the fall is within 1.2% of its swing at ss. The clip keeps an overshoot of the
fall from turning the residual over. Without this rule the model carried every
held-high bump past the victim's falls into its zeros, and the peak-distortion
worst case was closed at ss and ss_cold (highest zero 276 mV at ss), while the
lane's transistor eye was 197 mV high.

Sampling and codes
------------------

Sample k of the receiver is taken at ``ck8_rise0_s + k UI + delay``, where the
delay is ``ckp_delay_s`` of the trim code for slicer A (k even) and
``ckn_delay_s`` for slicer B (k odd). Each slicer compares with its own
reference tap and decides 1 when its input exceeds the reference.

A sample takes the bit whose eye holds its instant. We place the boundary of a
bit's eye at the crossing time of the model, the mean of the times at which the
rising and the falling responses cross mid swing. The sampling phase of a
slicer is then its instant measured from the boundary of the bit it takes, and
lies between the crossing and one UI after it.

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``LinkModel.from_corner_data(data, line_gain=1.0)``
     - the model of one corner, or ``ModelDataError``
   * - ``voltage(bits, instants_s, aggressor_bits=None)``
     - slicer input at lane times for the victim bits and, if given, the two
       neighbours' bits
   * - ``worst_levels(phase_s)``
     - lowest 1 and highest 0 at a phase (a number or an array)
   * - ``reference_v(slicer, code)``, ``sample_delay_s(slicer, trim_code)``
     - the reference tap and the ck8-to-slicer-clock delay, slicer ``"a"`` or
       ``"b"``
   * - ``sampling_phase_s(slicer, trim_code)``
     - the slicer's sampling phase
   * - ``eye_centre()``
     - phase, reference and width of the widest worst-case opening
   * - ``eye_estimate(model, slicer, trim_code, ref_code, noise_v_rms=2e-3, jitter_s_rms=0.5e-12, ber=1e-15)``
     - ``Estimate`` of one slicer
   * - ``drift_tolerance(model, slicer, trim_code, ref_code, noise_v_rms=2e-3, jitter_s_rms=0.5e-12, ber=1e-15)``
     - ``DriftTolerance`` of one slicer, ``early_s`` and ``late_s``
   * - ``worst_aggressor_phase(model, trim_code, ref_codes, steps=16, noise_v_rms=2e-3, jitter_s_rms=0.5e-12, ber=1e-15)``
     - ``AggressorPhase``, the offset of the smallest eye, its far-end offset and estimate, and the scan
   * - ``LinkModel.with_aggressor_boundary(aggressor_boundary_s)``, ``with_aggressor_offset(offset_s)``
     - the same link with the neighbours moved

Peak distortion
---------------

The worst-case levels at a sampling phase come from peak-distortion analysis
(Casper et al., "An accurate and efficient analysis method for multi-Gb/s
chip-to-chip signaling schemes", 2002 Symposium on VLSI Circuits). With edge
responses the voltage is a sum of terms, each fixed by one pair of consecutive
bits of the victim and, for the coupled terms, of a neighbour together with
the victim pair, and for a rise or a held-high coupled term also of the victim's
first fall after it. A dynamic programme that runs back from the sample over the victim
bit, the neighbour bit and the victim's first fall after them therefore gives the
exact lowest 1 and highest 0 over every pattern, in one step per UI of the
record. Only falls within ``HANDOVER_UI`` of the sample leave a share, so the fall
takes one of a few states (none yet, one of the recent boundaries, or older). The
two neighbours share the coupled responses and their boundaries, so their worst
patterns are the same and the coupled term counts twice.

The analysis covers every pattern, not only the patterns of PRBS9. With a slow
rise and a fast fall the lowest 1 ends a long alternating run, because each
incomplete rise is followed by a complete fall. The tests check this against
the closed form for first-order edges.

Eye estimate
------------

``eye_estimate`` gives one slicer's eye at its own sampling phase and its own
reference. The worst-case height is the lowest 1 less the highest 0 at the
sampling phase. The worst-case width is the run of phases around the sampling
phase where the lowest 1 stays above the reference and the highest 0 below it.

Random noise and jitter are added as Gaussian terms at the same q, where
``Q(q) = ber`` (q = 7.94 at 1e-15). The height at the BER loses ``2 q
sigma_v`` and the width at the BER is the run where both margins exceed ``q
sigma_v``, less ``2 q sigma_t``. At the default 2 mV rms noise and 0.5 ps rms
jitter these are 31.8 mV and 7.9 ps. The bathtub uses the same rule at every
phase: q at a phase is the largest q for which the margin stays above ``q
sigma_v`` for ``q sigma_t`` either side, and the BER estimate is Q(q). This is
the dual-Dirac treatment of the bathtub with the bounded part taken from peak
distortion.

Every rate from the model is an estimate, and ``Estimate.describe()`` prints it
with the noise and jitter that it assumes. Callers report the worse slicer,
chosen by ``worse`` as the narrower eye at the BER and, on a tie, the lower one.

.. list-table::
   :header-rows: 1

   * - Field
     - Unit
     - Meaning
   * - ``height_v``, ``width_ui``
     - V, UI
     - worst-case eye at the slicer's phase and reference
   * - ``height_v_at_ber``, ``width_ui_at_ber``
     - V, UI
     - the same with the Gaussian noise and jitter at q
   * - ``lowest_one_v``, ``highest_zero_v``
     - V
     - worst-case levels at the sampling phase
   * - ``one_margin_v``, ``zero_margin_v``
     - V
     - reference to the nearest 1 and to the nearest 0
   * - ``q``, ``noise_v_rms``, ``jitter_s_rms``, ``ber``
     -
     - what the estimate assumes

``python3 -m stolvo.plot_bathtub corner_data.json`` draws both slicers'
bathtubs at a corner into ``doc/plots/bathtub_<corner>.png`` (600 by 400
pixels). Without codes it takes the trim code nearest the centre of the widest
worst-case opening and each slicer's reference code nearest its middle.

Drift tolerance
---------------

The receive clock path has no copy in the data path, so a drift of its delay
after training moves both slicers' sampling instants by the same time.
``drift_tolerance`` gives how far one slicer's instant may move early and late
at its trained trim and reference codes before the estimate at the BER fails.
The estimate holds at a phase when the worst-case margin stays above ``q
sigma_v`` for ``q sigma_t`` either side, the rule of the bathtub. Around the
trained phase that leaves the run where the margin exceeds ``q sigma_v``, less
``q sigma_t`` at each end, and the tolerance each way is the distance from the
trained phase to that end. When the estimate fails at the trained phase itself,
the tolerance is zero both ways. Otherwise the two add up to the slicer's
width at the BER.

``lane_drift_tolerance`` takes the smaller early and the smaller late figure of
the two slicers, which may come from different slicers.
``supply_step_tolerated_v(early_s, late_s, drift_s_per_v)`` turns them into the
vdd_rx rise and fall after training that a clock path drift of
``drift_s_per_v`` leaves within them. A path that speeds up with supply moves
the instants early as the supply rises, so a rise spends the early tolerance.

Aggressor phase
---------------

The block runs start the neighbours' sources at one fixed instant, and at every
corner their bit boundaries then fall about 47.5 ps after the victim's, that is
15 ps before them. The worst-case eye depends on this offset, because it moves
the coupled bumps within the victim's eye. ``worst_aggressor_phase`` steps the
offset over one UI in 16 steps of 3.9 ps, keeping the neighbours' lag in whole
bits, and takes both slicers' estimates at the given trim and reference codes at
each step. The worse slicer counts, as ``worse`` chooses it, and the offset with
the narrowest eye at the BER, then the lowest, is returned with the whole scan.
Of equal eyes the first offset is taken.

The offset counts between the boundaries as the corner data place them, the
victim's at the port clock edge that opens its bit and the neighbours' at their
predriver inputs. At the far end we count the victim's edge at its mid crossing
and a neighbour's at the peak of its coupled bump on a low victim, and
``far_end_offset_s`` is the second less the first, within half a UI either side.

The lane's neighbour sources pass through the same kit buffer as those of the
coupling run, so a source that starts at t puts the boundary at t plus the
buffer delay that the coupling run measured. The lane starts its sources at the
first instant from 0.3 ns that gives the worst offset at its trained codes, moves
its own copy of the model to the same boundary for the model eye it prints, and
prints ``aggressor_phase_ps`` (the far-end offset),
``model_eye_worst_phase_ui_1e15`` and ``model_height_worst_phase_mv``. The codes
themselves are trained with the neighbours at the block-run offset.

The table gives the scan on the block-run data of each corner that the tests
keep (blocks bench at nominal wire loads), at the codes that the logic trains on
the model of that corner. All figures are from the model.

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim, ref A, ref B
     - Worst offset, at the far end (ps)
     - Worse slicer there
     - Estimate at 1e-15 there, width (UI), height (mV)
     - Width at 1e-15 at the block-run offset (UI)
   * - tt
     - 62, 23, 23
     - 35.2, -15.2
     - A
     - 0.540, 270.9
     - 0.576
   * - ss
     - 27, 23, 23
     - 0.0, 9.2
     - A
     - 0.307, 78.3
     - 0.324
   * - ss_cold
     - 39, 21, 22
     - 0.0, -3.8
     - B
     - 0.358, 91.3
     - 0.368
   * - ff
     - 28, 27, 27
     - 23.4, -12.3
     - A
     - 0.617, 388.9
     - 0.668

At ss the next step, 3.9 ps later, gives almost the same eye (0.308 UI), so the
scan resolves the worst offset there only to about one step. A scan takes 20 to
32 CPU s at a corner.

Receiver for training
---------------------

``ReceiverModel`` decides samples bit by bit at the present trim and reference
codes. The neighbours send PRBS7 from seeds 0x5A and 0x23 from their bit 0, as
in the lane, so crosstalk is present in every decision.

.. list-table::
   :header-rows: 1

   * - Call
     - Result
   * - ``ReceiverModel(model, slicer_offset_v=(0.0, 0.0), stuck=None, aggressor_seeds=(0x5A, 0x23))``
     - a receiver on a ``LinkModel``; each offset adds to that slicer's
       threshold, ``stuck`` is ``None`` or ``("a"|"b", 0|1)``
   * - ``set_codes(trim_code, ref_a_code, ref_b_code)``
     - moves the codes; out-of-range codes raise ``ModelError``
   * - ``decide(bits, first_sample, count)``
     - 0/1 decisions of samples ``first_sample`` to ``first_sample + count -
       1``; ``bits`` is the whole serial stream sent so far
   * - ``taken_bits(first_sample, count)``
     - the serial bit that each sample takes at the present trim code
   * - ``bits_needed(last_sample)``
     - serial bits the decisions up to ``last_sample`` depend on
   * - ``sample_voltage_v(bits, samples)``
     - slicer input at those samples

A training run decides about 200 000 samples, so the receiver samples every
response at both slicers' instants once per trim code and keeps the coupled
sums of both neighbours by PRBS7 phase. A decision is then a few short sums
over the last 49 victim bits and the last 21 neighbour bits. A call for 16
samples takes about 0.25 ms on the shared build machine. A sample that needs a
bit not yet sent raises ``ModelError``.

A line gain of 0 gives a dead line that decides only zeros once the reference
is above the crosstalk. A stuck slicer returns its level for every sample of
its parity.

Too-closed channel
------------------

The training must refuse a channel whose eye is closed only for a rare
pattern. The case named in the design review is a lone 1 after the run of eight
zeros of PRBS9 with both neighbours falling at its boundary, which comes about
once in 8000 bits.

No edge-superposition channel closes the eye for that bit alone. The responses
settle within a few UI, so every 1 that rises with both neighbours falling at
its boundary reaches the same level to within the residual of the responses.
We tried scaling the falling ``victim_low`` coupled response on a synthetic
corner. Once the lone 1 failed at the eye centre, 1024 bits of the 64 897 of
one joint period of PRBS9 and the two PRBS7 patterns failed, about one in 64.

``PatternClosedReceiver(model)`` is therefore a receiver for that test case
alone. It lowers the slicer input at exactly those bits by the largest height
between the highest 1 and the highest 0 over one bit's eye, plus 1 mV. Each
such bit then lies below the highest 0 at every phase, so no trim or reference
code decides it correctly, while every other bit sees the good eye. On the
synthetic corner it errs on 8 bits of the 64 897 at the eye centre and on no
others.

Checks on the corner data
-------------------------

``LinkModel.from_corner_data`` raises ``ModelDataError`` rather than build a
model from data that cannot support it.

- A missing key, a value that is not a number, or a NaN or infinite sample.
- A format other than 1, or a UI other than 62.5 ps.
- A sample step that is not positive, gives fewer than 16 samples per UI, or
  does not divide the UI.
- An edge response shorter than 48 UI or a coupled response shorter than
  16 UI.
- A falling response that does not start above the rising one (swapped
  edges), settled levels more than 5% of the swing from the starts of the
  responses, or an edge response that ends more than 5% of the swing from the
  level it moves to.
- A coupled response whose first sample or last UI lies more than a tenth of
  its peak and more than 2 mV from zero. The model takes a coupled response as
  zero after its record, so a record that stops before the victim has
  recovered would drop the rest of the dip.
- Trim codes other than 0 to 80 with a positive delay each, or reference codes
  other than 0 to 63 with one tap each.

Tests
-----

``tests/test_model.py`` runs on synthetic corner data that the tests build:
first-order or ramp edges with a rise slower than the fall, a swing of 0.35 V,
and coupled pulses of a few tens of mV.

.. list-table::
   :header-rows: 1

   * - Test
     - Known answer
   * - PRBS9 autocorrelation
     - -1/511 off peak
   * - worst levels on first-order edges
     - closed form, within 1 uV; swapped edges and half gain must miss it
   * - worst levels on short responses
     - the lowest 1 and highest 0 of every pattern of 5 victim and 2 x 4
       neighbour bits
   * - worst crosstalk by victim state
     - held-high and held-low dips against their closed forms
   * - fall after an unfinished rise
     - a lone pulse on first-order edges falls as L exp(-t / tau) from the level L
       of its rise at the fall's onset, more than 3 mV from the superposed pulse;
       the worst levels with a 1.5 UI ramp rise match every pattern of 5 victim
       and 2 x 4 neighbour bits and differ from the superposed ones
   * - end of a held-high residual
     - a slow bump on a held-high victim follows 1 - f(t) / (V_L - V_H) of an
       exponential fall and is zero from ``HANDOVER_UI``; a victim held high
       keeps the whole bump; the worst levels with two-UI held-high pulses
       match every pattern of 5 victim and 2 x 4 neighbour bits
   * - superposition and receiver
     - a lone pulse is one rise and one delayed fall; the receiver agrees
       with the superposition within 1e-12 V at three trim codes
   * - eye estimate on ramp edges
     - analytic width and height; twice the noise or the jitter shows
   * - worse slicer
     - unequal widths and equal widths with unequal heights, both orders
   * - drift tolerance on ramp edges
     - analytic distance from the sampling phase to each end of the held run,
       off-centre so that early and late differ by more than twice, for both
       slicers and with twice the noise or the jitter; zero both ways where the
       phase lies within the jitter's reach of the edge or the reference is
       outside the eye; bad slicer, codes, noise, jitter or BER raise
   * - lane tolerance and supply step
     - the smaller figure each way from different slicers, in both orders;
       the supply rise spends the early tolerance for a negative drift and the
       late one for a positive drift; the blocks bench prints the analytic
       figures
   * - aggressor phase
     - narrow bumps that peak at slicer A's instant for one offset, placed early
       and late in the scan, give that offset with wider and unequal eyes on
       either side; without coupling the first offset; the lane's source start
       gives the model offset, later for a later offset; bad steps, codes, or a
       coupling run from another start raise
   * - garbled corner data
     - each case in the list above raises
   * - too-closed channel
     - errors only on the lone 1 after eight zeros, about one in 8000

Figures
-------

The lane bench at each corner on commit 5c3e3d5 (sign-off runs ``new_lane_tt``,
``new_lane_ss``, ``new_lane_ss_cold`` and ``new_lane_ff``, with the divider
ladder and the wider clock_buf) gave these estimates at the trained codes. Every
estimate is from the model, built from the block runs of the same corner. The last
column compares the model's eye with the schematic lane's on the same bits, for
the lower and the narrower of the two slicers' eyes (limit 20 %).

.. list-table::
   :header-rows: 1

   * - Corner
     - Trim, ref A, ref B
     - Worse slicer
     - Worst-case width (UI), height (mV)
     - Estimate at 1e-15, width (UI), height (mV)
     - Model against schematic, height and width (%)
   * - tt
     - 62, 23, 23
     - B
     - 0.738, 276.6
     - 0.576, 244.8
     - 0.0, 5.9
   * - ss
     - 27, 23, 23
     - A
     - 0.517, 139.6
     - 0.324, 107.9
     - 2.7, 9.3
   * - ss_cold
     - 39, 21, 22
     - A
     - 0.561, 154.8
     - 0.368, 123.1
     - 3.7, 8.5
   * - ff
     - 28, 27, 27
     - A
     - 0.822, 366.1
     - 0.668, 334.3
     - 0.4, 3.6
