Sizing
======

Replica core
------------

The replica core holds the class-AB output devices MP and MN, their shift devices, and the P and N replica arrays with their cascodes and steering switches. Its sizes are a first cut, taken from the channel plan and single-device ngspice runs. The sizing core will replace them.

Every analog pfet_01v8_lvt has fingers 5.6 um wide and every analog nfet_01v8_lvt has fingers 2 um wide, so that the gm/ID tables can be swept at exactly these two widths (finding D5). A size below is finger width / length x fingers.

.. list-table::
   :header-rows: 1

   * - device
     - size (um)
     - chosen by
   * - MP unit, P replica unit (ten each)
     - 5.6/2 x 2
     - MP, all ten units at W/L = 56, carries 99 uA at ss and -40 C with its gate at the 0.5 V floor and 0.15 V across it (1.425 V supply). The plan allows W/L of 40 to 56, and less than 56 misses 100 uA.
   * - unit length
     - 2
     - At ff and 85 C, MP leaks 38 nA at VSG = 0 and reaches VSG = 0.2 V at 1.63 uA. Ten 2.8/1 um pairs of fingers at the same W/L leak 100 nA and reach 0.2 V only at 2.9 uA.
   * - MN unit, N replica unit (ten each)
     - 2/2 x 2
     - MN, all ten units at W/L = 20, carries 247 uA at ss and -40 C with VGS = 0.925 V and 0.1 V across it, 2.5 times the 100 uA that the lower window edge needs.
   * - P shift device
     - 5.6/0.5 x 9
     - W/L = 101. At ss and -40 C, +100 uA and WE at VDD - 0.25 V, it drops 96 mV in triode, and MP with its shift device uses the whole 0.25 V of the upper edge budget.
   * - N shift device
     - 2/0.5 x 8
     - W/L = 32. At ss and -40 C, -100 uA and WE at 0.25 V, XN sits at 0.21 V, 43 mV below WE.
   * - P and N cascodes
     - 5.6/0.5 x 1, 2/0.5 x 1
     - One finger per replica unit. At most 10 uA flows in the centre unit. At +100 nA with WE at 0.25 V, XP sits at 0.92 V at ss and -40 C, so the P cascode keeps 0.17 V above IOUT.
   * - steering switches
     - 5.6/0.5 x 1, 2/0.5 x 1
     - One finger each. An off switch has its source at the cascode drain or at IOUT, never at VDD, so its VSG or VGS is -0.75 V when off.
   * - RANGE inverter
     - 0.42/1 (both)
     - The logic rule for a pfet_01v8_lvt that can be off with its source at VDD: at most 0.42 um wide and at least 1 um long.

The figures above come from the schematic and single devices in the decks of benches/devices/, which benches/devices/run.sh runs from the top of the tree. No figure here comes from a sign-off run.
