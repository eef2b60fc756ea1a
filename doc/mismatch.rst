Threshold mismatch
==================

The sizing core predicts the mismatch of current mirrors from the threshold sigma of one device instance. `finch.mismatch.threshold_sigma(device, width, length)` returns that sigma in volts for an instance with mult=1, with width and length in micrometres. It is evaluated from the kit's model files and never typed in, so a kit with other mismatch coefficients gives other figures without a change to FINCH.

Evaluation
----------

The parameters are those that the tt_mm section of libs.tech/combined/sky130.lib.spice brings into scope: the section's own .param lines (mismatch_factor and MC_MM_SWITCH among them), then every file it includes, followed through their own includes in order. The device's subcircuit (sky130_fd_pr__ and the device name) is looked up among the same files. Its .param lines and the instance's w and l are placed over the global parameters, and the delvto of its MOSFET line is evaluated with the AGAUSS draw at 0 and at 1. The difference is the sigma, so any scaling that the kit applies to the draw is taken in. For nfet_03v3_nvt the draw sits in swx_vth, which delvto scales by 1.37*(0.026*10/w+0.974).

Note that all copies of an instance with m=N share one draw. Benches that need independent devices must place one instance per finger.

Parameter values are worked out only when an expression asks for them. Expressions are read by FINCH's own evaluator, never by Python's eval. It knows numbers with the SPICE scale suffixes, the operators + - * / and ** with parentheses, the functions sqrt, exp, abs, min, max, pow and agauss, and parameter names in any case. Parsed files are cached per path for the life of the process, and a call then takes under 1 ms. The first call reads the library and the 118 files that its tt_mm section includes (2.9 MB) in about half a second.

Every check that cannot be made raises FinchError with a one-line message:

- a missing library or included file, or a library without a tt_mm section
- a device without a subcircuit, or a subcircuit without exactly one MOSFET line that sets delvto
- an undefined parameter, an unknown function or any other text that the evaluator cannot read, named in the message together with the parameter and file it came from
- a delvto with no mismatch draw or more than one, a draw that enters delvto other than linearly (a third evaluation at -1 checks this), or a sigma of zero

In the installed kit, 43 global parameters cannot be read because their files put text after the braced value (`{0.0+corner_factor*0.0} + process_mc_factor*...` in parameters_fet_tt.spice, parameters_res_nom.spice and parameters_cap_nom.spice). None of them reaches the delvto of the three FINCH devices. Of the other fet subcircuits in the section, nfet_20v0_zvt is refused for this reason, and nfet_20v0_nvt because its swx_vth0_mm is an expression with spaces and without braces.

Results
-------

.. list-table::
   :header-rows: 1

   * - device
     - W/L (um)
     - coefficient in models_global.spice (V um)
     - threshold sigma (mV)
   * - pfet_01v8_lvt
     - 5.6/2
     - 1.089e-2
     - 3.254
   * - nfet_01v8_lvt
     - 2/2
     - 5.456e-3
     - 2.728
   * - nfet_03v3_nvt
     - 5/0.5
     - 6.0e-3 (sw_mm_vth0 of nfet_01v8_nat)
     - 5.334

Verification
------------

tests/test_mismatch.py checks the three figures above against hand values within 1e-6 and checks each refusal on small model files that it writes into a temporary folder with the kit's folder layout.

One ngspice run compares the prediction with a Monte Carlo sample. The deck holds 200 instances of pfet_01v8_lvt 5.6/2 um with the tt_mm models, at VSG = 0.3 V and VSD = 0.5 V, and reads every drain current, gm and delvto in one operating point. The seed is set in the deck with `.option seed=1`. A `set rndseed` line in .spiceinit does not fix the AGAUSS draws of ngspice-45, which then differ from run to run. The standard deviation of ln(ID) divided by the mean gm/ID estimates the threshold sigma, and the standard deviation of the delvto that ngspice applied is read directly. Both must lie within 15 % of the prediction (200 samples give a standard error of 5 %). The run takes about 6 s.

.. list-table::
   :header-rows: 1

   * - estimate
     - value (mV)
     - against prediction
   * - std(ln ID) / mean(gm/ID), gm/ID = 21.0 /V
     - 3.136
     - -3.6 %
   * - std(delvto) read from ngspice
     - 3.389
     - +4.2 %

Note that the estimate from the currents is biased low. In the same run, ln(ID) changes by 19.4 /V of delvto while gm/ID is 21.0 /V, so a delvto shift moves the weak-inversion current of this device about 7 % less than the same shift of VSG would. A mirror offset predicted as the threshold sigma times gm/ID therefore errs on the high side by about that much.
