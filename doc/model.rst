Delay model
===========

``niscale/model.py`` implements Section II of "CMOS Inverter Analytical Delay Model Considering All Operating Regions" (Marranghello, Reis and Ribas, ISCAS 2014). The output discharge is a charge balance. The charge that must leave the output node to reach a level equals the charge that the driving transistor drains while the input ramps and after it. Every term is a closed form in the input ramp time and the load, so a whole table is one set of numpy expressions. The stored text of the paper lost its equation layout, and we rebuilt each equation from the section's prose and from first principles. Each place where the rebuild had to choose is marked **Choice** below and listed again at the end.

Interface
---------

.. list-table::
   :header-rows: 1

   * - name
     - meaning
   * - ``Inverter(nmos, pmos, wn, wp)``
     - ``DeviceParams`` per metre of width (magnitudes) and total widths in m
   * - ``evaluate(inverter, vdd, tin, cload, edge, rule="dc")``
     - ``Timing`` with ``tout50``, ``delay`` and ``transition`` in s, in the broadcast shape of ``tin`` and ``cload``. With ``rule="paper"`` the delay takes Vtinv from equation (9) instead of the exact DC balance (reported in ``table_one.rst``).
   * - ``tin``
     - full 0 to 100 % input ramp in s (a Liberty slew s with 20/80 thresholds is a ramp of s/0.6)
   * - ``cload``
     - external load in F. The junctions ``cj·(wn, wp)`` and the drain side of the coupling ``cm_drain·(wn, wp)`` are added inside.
   * - ``edge``
     - ``"fall"`` (rising input, the NMOS drives) or ``"rise"`` (falling input, the PMOS drives)
   * - ``vtinv(inverter, vdd)``
     - switching threshold in V, Section II.A
   * - ``input_capacitance(inverter, vdd)``
     - ``cg·wn + cg·wp`` in F
   * - ``inverter_threshold``, ``coupling``, ``terms``, ``tinrefslow``
     - the intermediate quantities, for tests and reports
   * - ``ModelError``
     - non-positive or non-finite ramp, negative load, supply at or below zero, unknown edge, widths at or below zero, alpha outside 1 to 2

``tout50`` runs from the start of the input ramp to the output crossing Vdd/2, so it never crosses zero. ``delay`` is equation (1), :math:`T_d = T_{out50} - T_{in}/2`. ``transition`` is the output 20 % to 80 % time from the same balance solved at those two levels.

The paper treats the rising input. For the falling input we exchange the roles of the devices and measure every voltage from the opposite rail, so the PMOS becomes the driver with its own parameters and width. Below, subscript n means the driver and p the opposing device. One 7 × 7 table of one edge takes 3.0 ms (best of ten runs, 4.3 ms median) on this machine.

Device current
--------------

Equations (2) to (4) live in ``niscale/device.py``. As the paper writes them,

.. math::

   I_{ds} =
   \begin{cases}
   I_0 W e^{(V_{gs}-V_{th})/(n U_t)} \left(1 - e^{-V_{ds}/U_t}\right) & V_{gs} < V_{th} \\
   K_{lin} W (V_{gs}-V_{th})^{\alpha/2} V_{ds} + I_{sub} & V_{ds} < V_{dsat} \\
   K_{sat} W (V_{gs}-V_{th})^{\alpha} (1 + \lambda V_{ds}) + I_{sub} & V_{ds} \ge V_{dsat}
   \end{cases}

.. math::

   I_{sub} = I_0 W \left(1 - e^{-V_{ds}/U_t}\right), \qquad V_{th} = V_{th0} - \eta V_{ds}

the current is continuous at Vth but its slope drops from :math:`I_{sub}/(n U_t)` to zero there, and (2b) meets (2c) with a kink at Vdsat. Fitted to the kit's devices, that form missed the current by up to 86 % in moderate inversion at small Vds (``fit.rst``), which is the bias that sets the output transition at low supply.

**Choice.** ``device.current`` joins the regions smoothly with the same eight parameters. With :math:`x = (V_{gs} - V_{th})/(n U_t)`, :math:`\sigma(x) = 1/(1 + e^{-x})` and the overdrive :math:`V_{ov} = 3 n U_t \ln(1 + e^{x/3})`,

.. math::

   I_{ds} = \sigma(x) \left( I_{sub} + \frac{I_{lin} I_{sat}}{\left(I_{lin}^2 + I_{sat}^2\right)^{1/2}} \right),
   \quad I_{lin} = K_{lin} W V_{ov}^{\alpha/2} V_{ds}, \quad I_{sat} = K_{sat} W V_{ov}^{\alpha} (1 + \lambda V_{ds})

Well below threshold :math:`\sigma(x) \to e^x` and the strong part dies faster than the exponential (as :math:`e^{(1+\alpha/3)x}`), so this is (2a). Well above threshold :math:`\sigma \to 1` and :math:`V_{ov} \to V_{gs} - V_{th}`, and the smooth minimum returns (2b) or (2c) away from Vdsat. The current and its slope are continuous everywhere (``tests/test_device.py``). The softplus width of three times :math:`n U_t` and the order 2 of the minimum are constants of the form, not fitted. In scratch runs on the inv_1 sweeps of every corner, which are not kept, widths of 2 to 6 and orders of 1.5 to 3 moved the worst errors by a few points. Order 1.5 did slightly better but lets go of (2b) and (2c) further from Vdsat, width 2 with order 1.5 missed by 24 % at 0.6 V, and widths of 4 and above were worse, so we kept 3 and 2.

The playback deck writes the same expression as ngspice functions, and a test compares the two at five biases within 1e-5.

The balance of equation (5) is

.. math::

   Q_{load} + Q_{cm} + Q_{sc} = Q_{subrise} + Q_{subhigh} + Q_{strrise} + Q_{strhigh}

and the paper's Qout in (25) to (33) is Qload.

Inverter threshold (Section II.A)
---------------------------------

Vtinv is the input at which the DC output sits at Vdd/2, where the two currents are equal with :math:`|V_{ds}| = V_{dd}/2` on both devices. With :math:`V_{ov} = V_{dd} - |V_{thp0p5}| - V_{thn0p5}` and the thresholds taken at :math:`|V_{ds}| = V_{dd}/2`, the reference width ratios are

.. math::

   PN_{ref1} = \begin{cases}
   \dfrac{I_{0n} e^{V_{ov}/(n_n U_t)}}{I_{0p}} & V_{ov} < 0 \\[1ex]
   \dfrac{I_{0n}}{K_{sat,p} V_{ov}^{\alpha_p} (1 + 0.5 \lambda_p V_{dd}) + I_{0p}} & V_{ov} > 0
   \end{cases}
   \qquad
   PN_{ref2} = \begin{cases}
   \dfrac{I_{0n}}{I_{0p}} e^{-V_{ov}/(n_p U_t)} & V_{ov} < 0 \\[1ex]
   \dfrac{K_{sat,n} V_{ov}^{\alpha_n} (1 + 0.5 \lambda_n V_{dd}) + I_{0n}}{I_{0p}} & V_{ov} > 0
   \end{cases}

Each is the ratio of the two currents per width at the input where one device sits exactly at its threshold (the lower of :math:`V_{thn0p5}` and :math:`V_{dd} - |V_{thp0p5}|` for PNref1, the higher for PNref2). We compute them as that ratio from ``device.current``, which gives the forms above when the superthreshold device is saturated.

**Choice.** The stored text shows no I0 term in the Vov > 0 forms. Without it PNref1 runs to infinity and PNref2 to zero as Vov falls to zero, while the Vov < 0 forms tend to I0n/I0p, so we keep the Isub of equation (2) in the superthreshold current. Both references then meet at I0n/I0p at Vov = 0 and the band of cases (1) and (4) closes there.

The expansion point V0 of equation (8), with PN = Wp/Wn, is

.. math::

   V_0 = \begin{cases}
   V_{thn0p5} + V_{ov} \dfrac{PN - PN_{ref1}}{PN_{ref2} - PN_{ref1}} & \text{case (1)},\ PN_{ref1} \le PN \le PN_{ref2},\ V_{ov} > 0 \\[1ex]
   (V_{dd} - |V_{thp0p5}|)\, PN / PN_{ref1} & \text{case (2)},\ V_{ov} < 0 \\
   V_{thn0p5}\, PN / PN_{ref1} & \text{case (2)},\ V_{ov} > 0 \\
   V_{dd} - (V_{dd} - V_{thn0p5})\, PN_{ref2} / PN & \text{case (3)},\ V_{ov} < 0 \\
   V_{dd} - |V_{thp0p5}|\, PN_{ref2} / PN & \text{case (3)},\ V_{ov} > 0
   \end{cases}

**Choice.** The stored text of (8e) reads like :math:`V_{dd} - (V_{dd} - |V_{thp0p5}|) PN_{ref2}/PN`, which gives :math:`|V_{thp0p5}|` at PN = PNref2 instead of the boundary value :math:`V_{dd} - |V_{thp0p5}|`. We take the form that meets the boundary, which is also the mirror image of (8c) under the exchange of the devices.

Case (4), both devices below threshold, is solved exactly,

.. math::

   V_{tinv} = \frac{\ln(PN\, I_{0p}/I_{0n}) + V_{thn0p5}/(n_n U_t) + (V_{dd} - |V_{thp0p5}|)/(n_p U_t)}{1/(n_n U_t) + 1/(n_p U_t)}

and cases (1) to (3) take one Newton step from V0 (equation 9),

.. math::

   V_{tinv} = V_0 + \frac{I_p - I_n}{I_n' - I_p'}

with the currents and their input derivatives at Vin = V0 and Vout = Vdd/2.

**Choice.** We keep (9) as ``Threshold.paper`` but use the exact balance for Vtinv. PNref1 and PNref2 lie four to five decades apart for these devices (0.006 and 775 for the synthetic test set at 1.2 V), so V0 of case (1) stays within a few mV of Vthn0p5 for any practical width ratio, and one step lands far off. On the synthetic set at 1.2 V, (9) gives 0.654 V against an exact balance of 0.551 V, and the same step taken from the PMOS side gives 0.483 V, so the two edges would disagree on one inverter. The exact balance is found on ``device.current`` by narrowing a bracket of [0, Vdd] four times on a 33-point grid and interpolating linearly in the last interval (a resolution near Vdd/10^6 before interpolation). It is continuous in every parameter and identical for both edges.

Vdseff and Cmeff (Section II.B)
-------------------------------

.. math::

   V_{dseff} = \frac{V_{dd}}{2}\left(1.5 + \min\left(\frac{C_{meff}}{C_{load}}, 1\right)\right)

.. math::

   C_{gdp} = \begin{cases}
   W_p \dfrac{C_{mlin,p} (V_{dd} - |V_{thpmin}|) + C_{moff,p} |V_{thpmin}|}{V_{dd}} & |V_{thpmin}| < V_{dd} \\[1ex]
   W_p C_{moff,p} & |V_{thpmin}| \ge V_{dd}
   \end{cases}
   \qquad C_{meff} = C_{gdp} + C_{dgn}

:math:`|V_{thpmin}|` is the threshold at :math:`|V_{ds}| = V_{dd}` (clipped at zero), and Cdgn follows with the NMOS parameters. Cload is the output's own capacitance: the external load, the junctions ``cj·wn + cj·wp`` and the drain side of the coupling ``cm_drain·wn + cm_drain·wp``.

**Choice.** The paper's coupling is one reciprocal capacitor, counted once in the load and once as the injected charge. In the kit's devices the two sides differ. A gate ramp pulls Cmeff from the drain, channel share included, while a drain ramp with the gate off pushes only ``cm_drain`` into the gate (1.24 fF against 2.04 fF for inv_4's NMOS at typ_1p20V_25C). The output node's own swing takes ``cm_drain`` and the input's injection keeps Cmeff. With the whole Cmeff on the output, the own solver read 5 to 11 % slow at the fastest input into 1 fF at the shipped corners, and taking the drain side alone from ngspice removed 82 to 97 % of that (``fit.rst``, where the fit check misses). The divider of (10) is then the injected coupling over the output's own capacitance, which can pass one for a large cell into 1 fF, so it is held at one.

**Choice.** The sign inside (10) is lost. We take the plus sign, because the average drain voltage between the overshoot peak, :math:`V_{dd}(1 + C_{meff}/C_{load})` for a step, and Vdd/2 is exactly this expression.

**Choice.** The numerator of (11a) is garbled. We weight the linear and the off coupling by the share of the input swing for which the device is on and off, which meets (11b) at :math:`|V_{thpmin}| = V_{dd}`. ``checks/playback.py`` uses the same form.

Output and coupling charge (Section II.C)
-----------------------------------------

.. math::

   Q_{load} = C_{load} \frac{V_{dd}}{2}
   \qquad
   Q_{cm} = \begin{cases} C_{meff} V_{dd} & T_{in} \le T_{inref} \\ C_{meff} V_{dd}\, T_{inref}/T_{in} & T_{in} > T_{inref} \end{cases}

Short-circuit charge (Sections II.D and II.F)
---------------------------------------------

With :math:`I_{cm} = C_{meff} V_{dd} / T_{in}` (equation 15), Vthneff and Isubn at Vds = Vdseff, and Ihigh the driver current at Vgs = Vdd and Vds = Vdseff, the overshoot peak of equation (14) is

.. math::

   T_{max} = \begin{cases}
   \dfrac{T_{in}}{V_{dd}} \left[ (V_{dd} - V_{thneff}) \left(\dfrac{I_{cm} - I_{subn}}{I_{high} - I_{subn}}\right)^{1/\alpha_n} + V_{thneff} \right] & I_{cm} > I_{subn} \\[1ex]
   \dfrac{T_{in}}{V_{dd}} \left[ n_n U_t \ln(I_{cm}/I_{subn}) + V_{thneff} \right] & I_{cm} < I_{subn}
   \end{cases}

where the driver current equals the coupling current. Both forms give Tin·Vthneff/Vdd at Icm = Isubn.

**Choice.** Isubn, the prefactor of every subthreshold closed form below, is not equation (3) but the current function itself at Vin = Vthneff (or at Vin = Vdd, scaled back along the exponential, when the input never reaches threshold), with Vds = Vdseff. For the paper's piecewise current both are the same. On the joined current, (3) alone left the subthreshold charges out of step with the current that Ihigh and Vtinv come from. With the fits of the corners, the raw model missed the 20 % Tout50 bound at slow inputs into 1 fF at typ_0p60V_25C (+35.0 %), typ_0p80V_125C (+28.9 %), typ_0p60V_m40C (+25.5 %) and typ_0p20V_m40C (+24.8 %). With the anchor the worst of twelve inv_1 corners is 15.2 % (a scratch calibration on slews scaled by Vdd/Ion, before the slew index of ``tables`` was scaled). Tmax is limited to [0, Tin] (the paper replaces Tmax by Tin when it is larger). Below threshold (Vdd < Vthneff) the second form is used for either sign of the logarithm, and a positive logarithm puts Tmax beyond Tin.

.. math::

   T_{ov} = T_{max} \left(1 + \frac{V_{dd} (C_{load} + C_{meff})}{I_{high} T_{inref}}\right)
   \qquad
   Q_{sc} = \begin{cases} 0 & T_{in} \le T_{inref} \\ 0.25\, I_{vtinv} \max(T_{in} - T_{ov}, 0) (1 - T_{inref}/T_{in}) & T_{in} > T_{inref} \end{cases}

Ivtinv is the driver current at Vgs = Vtinv and Vds = Vdd/2.

**Choice.** The operator inside (16) is lost. We take the plus sign, because the overshoot must end after its peak. The bracket then lies between 1 and about 1.7 for these devices.

**Choice.** The fast-input value of Qsc is not stated. We set it to zero, where (17) itself gives zero at Tin = Tinref, and we keep Tin - Tov from going negative.

Drained charge (Section II.E)
-----------------------------

The input ramp is :math:`V_{in} = V_{dd} t / T_{in}` and reaches Vthneff at :math:`T_{vthn} = T_{in} V_{thneff} / V_{dd}`. Below threshold, from the start to t1,

.. math::

   Q_{subrise} = T_{in} K_{subn} \left(e^{V_{dd} t_1/(T_{in} n_n U_t)} - 1\right),
   \qquad
   K_{subn} = \frac{I_{subn}\, n_n U_t\, e^{-V_{thneff}/(n_n U_t)}}{V_{dd}}

and after the ramp when the driver stays below threshold (equation 20, which equals Ihigh there)

.. math::

   Q_{subhigh} = I_{0n} W_n e^{(V_{dd} - V_{thneff})/(n_n U_t)} \left(1 - e^{-V_{dseff}/U_t}\right) (t_1 - T_{in})

Above threshold, from Tvthn to t1 (equations 21 to 23),

.. math::

   Q_{strrise,\alpha} = (I_{high} - I_{subn}) \frac{T_{in} (V_{dd} t_1/T_{in} - V_{thneff})^{\alpha + 1}}{(\alpha + 1) V_{dd} (V_{dd} - V_{thneff})^{\alpha}} + I_{subn} (t_1 - T_{vthn})

.. math::

   Q_{strrise} = Q_{strrise,1} (2 - \alpha_n) + Q_{strrise,2} (\alpha_n - 1)

and after the ramp (equation 24) :math:`Q_{strhigh} = I_{high} (t_1 - T_{in})`.

**Choice.** The stored text of (21) multiplies by Ihigh, which already holds Isubn, and then adds Qsub again. We integrate equation (2c) directly, so the alpha-power term carries Ihigh - Isubn and the driver current at the end of the ramp equals Ihigh. The difference is Isubn/Ihigh, below 1e-6 at 1.2 V, and it matters only near Vdd = Vthneff.

**Choice.** The blend (23) is applied to the charges in every input class, so the drained charge is one continuous, increasing function of time. Alpha must therefore lie between 1 and 2, and ``ModelError`` is raised outside.

Output crossing (Sections II.F and II.G)
----------------------------------------

The required charge is :math:`Q = Q_{load} + Q_{cm} + Q_{sc}`. The drained charge D(t) runs through three pieces, joined at Tvthn and Tin, and the crossing lies in whichever piece holds Q.

Fast inputs (the crossing after Tin) follow equation (25),

.. math::

   T_{out50} = T_{in} + \frac{Q - D(T_{in})}{I_{high}}

and D(Tin) is proportional to Tin, which gives the boundary Tinref of equations (26) and (27) in closed form,

.. math::

   T_{inref} = \frac{Q_{load} + C_{meff} V_{dd}}{\left[ I_{subn} (V_{dd} - V_{thneff} + k_1) + (I_{high} - I_{subn}) (V_{dd} - V_{thneff}) c_\alpha \right] / V_{dd}},
   \qquad k_1 = n_n U_t \left(1 - e^{-V_{thneff}/(n_n U_t)}\right)

above threshold, with :math:`c_\alpha = (2 - \alpha_n)/2 + (\alpha_n - 1)/3`, and

.. math::

   T_{inref} = \frac{Q_{load} + C_{meff} V_{dd}}{I_{subn}\, n_n U_t \left(e^{(V_{dd} - V_{thneff})/(n_n U_t)} - e^{-V_{thneff}/(n_n U_t)}\right) / V_{dd}}

below threshold.

**Choice.** The stored (26a) shows 1/(alpha + 1) for the rising part. With the blend applied in every class the factor is :math:`c_\alpha`, which keeps Tinref on the boundary where the slow crossing reaches Tin.

Slow inputs (the crossing between Tvthn and Tin) satisfy equation (28). With the blend, the time Δt past Tvthn solves

.. math::

   I_{subn} \Delta t + (2 - \alpha_n) \frac{(I_{high} - I_{subn}) V_{dd}}{2 T_{in} (V_{dd} - V_{thneff})} \Delta t^2 + (\alpha_n - 1) \frac{(I_{high} - I_{subn}) V_{dd}^2}{3 T_{in}^2 (V_{dd} - V_{thneff})^2} \Delta t^3 = Q - Q_{subrise}(T_{vthn})

**Choice.** The paper solves (28) for alpha = 1 and alpha = 2 separately and blends the two Δt. We blend the charges instead and solve the cubic. It has non-negative coefficients, so we start at the smallest of the single-term roots (which lies within a factor of three of the root and to its right) and take 16 Newton steps, which cannot overshoot an increasing convex function. No tolerance in seconds is involved.

When the crossing comes before Tvthn (very slow inputs above threshold, and slow inputs below threshold) equations (29) and (30) give

.. math::

   T_{out50} = \frac{n_n U_t T_{in}}{V_{dd}} \ln\left(\frac{Q}{k T_{in}} + 1\right), \qquad k = K_{subn}

The boundary Tinrefslow solves the quadratic (31) to (34), in which Tov is linearised around :math:`t_0 = C_{meff} V_{dd} / I_{subn}`. We do not need it to evaluate, because the piece that holds Q decides the class. ``tinrefslow`` finds it for reports and tests by 80 halvings in log Tin between Tinref and 1e9·Tinref on the same balance, with Tov unlinearised, and returns infinity when no very slow class exists (as at 1.2 V).

Output transition
-----------------

The paper gives only the 50 % level. For a swing fraction s of the output (0.2 and 0.8 for the 80 % and 20 % crossings of a falling output) we write the same balance with

.. math::

   Q_{load}(s) = (C_{load} + C_{meff}) V_{dd}\, s,
   \qquad
   V_{dseff}(s) = \frac{V_{dd}}{2}\left(2 - s + \frac{C_{meff}}{C_{load} + C_{meff}}\right)

and Tinref, Qcm, Tmax, Tov and Qsc taken at that level. At s = 0.5 these are equations (10) and (12).

**Choice.** At the transition levels, Vtinv moves to the DC input at which the output sits at that level, and Ivtinv is the driver current there at Vds = Vdseff(s), the drain voltage that the balance uses. A very slow input then crosses each level at its DC input plus one common offset, which cancels in the difference. With Ivtinv at the level's own DC drain voltage, the transition of inv_1 at typ_0p20V_25C (slowest slew, 1 fF) came out 69 % short of ngspice, because the DC drain voltage and Vdseff then differ between the two levels. With the change it is 8 % short on the fall and 10 % short on the rise. Tout50 keeps the paper's Ivtinv at Vds = Vdd/2.

Continuity
----------

Every piece of D(t) meets its neighbour at Tvthn and Tin, Qcm and Qsc are continuous at Tinref, both forms of Tmax meet at Icm = Isubn, the superthreshold and subthreshold forms meet at Vdd = Vthneff, and Vtinv is an exact root. The model is therefore continuous by construction at each class boundary. ``tests/test_model.py`` sweeps each boundary over 41 points spaced 1e-6 apart (relative) and bounds the relative change between neighbours at 1e-4, and at five times the median change of the sweep. Each sweep is checked to cross its class boundary.

.. list-table:: Largest change between neighbours, synthetic set, both edges
   :header-rows: 1

   * - boundary
     - sweeps
     - largest change
     - over the median change
   * - Tinref
     - 1.2, 0.4, 0.2 V, swings 0.5, 0.2, 0.8, loads 1 and 30 fF
     - 9.2e-7
     - 1.21
   * - Tinrefslow
     - 0.4 V, loads 1 and 30 fF, Tout50 and transition
     - 1.4e-6
     - 1.00
   * - Vdd = Vthneff
     - ramps 1 ps, 10 ns, 1 us into 5 fF, Tout50 and transition
     - 8.7e-6
     - 1.68
   * - PNref1, PNref2
     - 1.2 V (cases 2/1 and 1/3) and 0.4 V (cases 2/4 and 4/3), Vtinv and Tout50
     - 7.4e-7
     - 2.37

Against ngspice
---------------

``make lib`` runs ``measure.pulse_points`` on the netlist of sg13g2_inv_1 at typ_1p20V_25C at the calibration lattice (3 × 3 less one, slews 18.6 ps to 2.507 ns, loads 1 fF to 300 fF), and ``build/calib/typ_1p20V_25C/sg13g2_inv_1.json`` keeps the raw model beside ngspice, before any correction. The devices are the joined fit at tt, 25 °C and 1.2 V, which misses the 10 % current bound on the NMOS (``fit.rst``).

.. list-table:: Raw model against ngspice, sg13g2_inv_1, typ_1p20V_25C
   :header-rows: 1

   * - slew (ps)
     - load (fF)
     - fall Tout50
     - fall transition
     - rise Tout50
     - rise transition
   * - 18.6
     - 1.0
     - +9.3 %
     - +4.9 %
     - +9.9 %
     - -7.0 %
   * - 18.6
     - 17.3
     - +3.6 %
     - -0.9 %
     - -0.0 %
     - -11.3 %
   * - 18.6
     - 300.0
     - +1.3 %
     - -2.3 %
     - -4.9 %
     - -12.2 %
   * - 216.0
     - 1.0
     - +4.2 %
     - +7.3 %
     - +6.0 %
     - +1.1 %
   * - 216.0
     - 17.3
     - +3.7 %
     - +1.9 %
     - +3.5 %
     - -7.3 %
   * - 2507.4
     - 1.0
     - +9.7 %
     - -5.6 %
     - +12.1 %
     - -5.2 %
   * - 2507.4
     - 17.3
     - +6.9 %
     - +6.0 %
     - +8.7 %
     - +3.8 %
   * - 2507.4
     - 300.0
     - +3.0 %
     - -4.2 %
     - +2.1 %
     - -12.4 %

Every lattice point holds the 20 % raw bound in Tout50, the worst being +12.1 % (rise, slowest slew, 1 fF). The transition, which has no raw bound, is within 12.4 %.

``bench/raw_corners.py`` runs the same calibration at twelve corners, with the devices fitted at each corner and the slew index scaled as ``flow.corner_index`` scales it.

.. list-table:: Worst raw errors over both edges and the eight lattice points, sg13g2_inv_1
   :header-rows: 1

   * - corner
     - slew scale
     - Tout50
     - transition
   * - typ_1p20V_m40C
     - 0.9889
     - 10.3 %
     - 12.0 %
   * - typ_1p20V_25C
     - 1
     - 12.1 %
     - 12.4 %
   * - typ_1p20V_125C
     - 1.034
     - 15.1 %
     - 15.1 %
   * - typ_0p60V_m40C
     - 15.02
     - 10.1 %
     - 62.6 %
   * - typ_0p60V_25C
     - 10.34
     - 10.9 %
     - 36.2 %
   * - typ_0p60V_125C
     - 6.429
     - 7.9 %
     - 25.2 %
   * - typ_0p40V_m40C
     - 933.7
     - 4.1 %
     - 36.7 %
   * - typ_0p40V_25C
     - 197.5
     - 2.6 %
     - 23.3 %
   * - typ_0p40V_125C
     - 39.84
     - 7.0 %
     - 19.5 %
   * - typ_0p20V_m40C
     - 3.911e+05
     - 14.4 %
     - 22.1 %
   * - typ_0p20V_25C
     - 2.248e+04
     - 12.8 %
     - 13.1 %
   * - typ_0p20V_125C
     - 971.1
     - 11.1 %
     - 16.0 %

Tout50 holds the 20 % bound at every corner. The transition estimate misses by up to 62.6 % at 0.6 V and by 13 to 37 % at 0.4 V and 0.2 V, at the slowest slews into small loads, where the output follows the DC transfer curve and the balance carries it only through Qsc. It was the shape of the transition tables in the first step and is now a reported figure, because the own solver shapes the tables (finding M1, ``solver.rst``).

Use in the flow
---------------

The model holds the raw 20 % Tout50 bound at the calibration lattice, which leaves out a cell whose fit or netlist went wrong, and its FO4 delay scales the slew index off the shipped corners. Since the input-edge step the bound is two checks, the fit check (the own solver on the library's edge against ngspice) and the approximation check (the model against the own solver, both on a straight ramp), with bounds per input class (``input_edge.rst``). The tables themselves are shaped by the own solver, which integrates the same fitted equations without the closed forms (``solver.rst``). On the paper's classes of input at 18 typical corners, the closed forms against the solver average 7.0 % in delay (``table_one.rst``), more than the device fit's 2.6 %.

Buffers
-------

Section II describes one inverter, so a buffer is its two stages in series (``model.chain``). The first stage is driven by the input ramp into the second stage's gate charge over swing (``model.first_load``), on its own output edge, which is the opposite of the buffer's. The second stage is driven by a straight ramp whose 20 % to 80 % time is the first stage's modelled transition, centred on net1's 50 % crossing, so

.. math::

   T_{out50} = T_{out50,1} - \frac{T_{in,2}}{2} + T_{out50,2}, \qquad T_{in,2} = \frac{T_{tr,1}}{0.6}

and the buffer's transition is the second stage's. The input class of a buffer's point is the first stage's. The ramp at net1 is the chain's own approximation: it moves buf_1's delay by -11.9 % at typ_1p20V_25C into 1 fF, and the approximation check of a buffer (the chain against the two-node solver on the same input ramp) counts it with the closed forms, so buffers have bounds of their own (``input_edge.rst``).

Limits
------

* With Qcm set to zero in the balance, the raw Tout50 at typ_1p20V_25C moves by 17 (fall) and 20 (rise) points at the fastest slew into 1 fF, by 9 points into 17 fF and by less elsewhere, to a worst error of -11.2 % (rise, fastest slew, 1 fF). The 20 % raw bound alone therefore does not reveal a dropped Qcm at this corner, because Tout50 includes the input ramp, which is as long as the delay there. With the NMOS and PMOS parameters exchanged, the fall errors reach +83 % and the rise errors -47 %.
* The transition of a very slow input into a small load follows the DC transfer curve, which the balance reaches only through one Qsc term per level (errors up to 23 % in the table above).
* Alpha must lie between 1 and 2 for the blend of Section II.E.

Choices
-------

.. list-table::
   :header-rows: 1

   * - where
     - stored text
     - rebuilt as
   * - equations (2) to (4)
     - piecewise, slope step at Vth, kink at Vdsat
     - joined by a logistic factor, a softplus overdrive of 3 n Ut and a smooth minimum of order 2
   * - equation (3) in Sections II.D to II.G
     - Isubn = I0 W (1 - exp(-Vdseff/Ut))
     - Isubn from the current function at Vin = min(Vthneff, Vdd), scaled along the exponential
   * - equations (6b), (7b)
     - no I0 term
     - I0 kept, so PNref1 and PNref2 meet at Vov = 0
   * - equation (8e)
     - :math:`V_{dd} - (V_{dd} - |V_{thp0p5}|) PN_{ref2}/PN`
     - :math:`V_{dd} - |V_{thp0p5}| PN_{ref2}/PN`, the mirror of (8c)
   * - equation (9)
     - one Newton step from V0
     - kept for the record, Vtinv from the exact balance
   * - equation (10)
     - sign lost
     - plus
   * - equation (11a)
     - numerator garbled
     - on and off coupling weighted by the input swing
   * - equation (16)
     - operator lost
     - plus
   * - equation (17)
     - no fast-input value
     - zero below Tinref, Tin - Tov not negative
   * - equation (21)
     - Ihigh times the alpha-power integral, plus Qsub
     - Ihigh - Isubn times the integral, plus Qsub
   * - equations (23), (26a), (28)
     - blend of the two Δt for slow inputs, 1/(alpha + 1) for Tinref
     - blend of the charges everywhere, cubic solved by 16 Newton steps
   * - equations (31) to (34)
     - Tinrefslow from a quadratic with Tov linearised
     - not needed to evaluate, found by bisection for reports
   * - transition
     - not in the paper
     - the balance at 20 % and 80 %, with the level's DC input and Ivtinv at Vdseff
