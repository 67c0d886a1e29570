.. Written by make study_pullup_length.

.. list-table::
   :header-rows: 1

   * - Cell
     - Stage
     - Netlist
     - Series n-channel L (um)
     - Chains
     - Pull-up L (um)
     - Drawn pull-up L (um)
     - Against drawn
     - Worst level, nominal
     - Worst level, with the offset
     - Holds the rule
   * - ovel_lv__aoi21_1
     - Y
     - schematic
     - 0.35
     - 2
     - 0.60
     - 0.60
     - as drawn
     - 3.58%
     - 7.46%
     - yes
   * - ovel_lv__aoi21_1
     - Y
     - schematic
     - 0.5
     - 2
     - 0.60
     - 0.60
     - as drawn
     - 3.56%
     - 7.00%
     - yes
   * - ovel_lv__aoi21_1
     - Y
     - schematic
     - 0.5
     - 1
     - 0.65
     - 0.60
     - longer than drawn
     - 4.61%
     - 9.99%
     - yes
   * - ovel_lv__aoi21_1
     - Y
     - extracted
     - 0.35
     - 2
     - 0.60
     - 0.60
     - -
     - 3.58%
     - 7.46%
     - yes
   * - ovel_lv__buf_2
     - A_N
     - schematic
     - -
     - -
     - 0.48
     - 0.48
     - as drawn
     - 3.16%
     - 6.24%
     - yes
   * - ovel_lv__buf_2
     - A_N
     - extracted
     - -
     - -
     - 0.48
     - 0.48
     - -
     - 3.16%
     - 6.24%
     - yes
   * - ovel_lv__buf_2
     - X
     - schematic
     - -
     - -
     - 0.45
     - 0.45
     - as drawn
     - 3.16%
     - 6.24%
     - yes
   * - ovel_lv__buf_2
     - X
     - extracted
     - -
     - -
     - 0.45
     - 0.45
     - -
     - 3.16%
     - 6.24%
     - yes
   * - ovel_lv__inv_1
     - Y
     - schematic
     - -
     - -
     - 0.48
     - 0.48
     - as drawn
     - 2.11%
     - 6.24%
     - yes
   * - ovel_lv__inv_1
     - Y
     - extracted
     - -
     - -
     - 0.48
     - 0.48
     - -
     - 2.11%
     - 6.24%
     - yes
   * - ovel_lv__inv_2
     - Y
     - schematic
     - -
     - -
     - 0.45
     - 0.45
     - as drawn
     - 3.16%
     - 6.05%
     - yes
   * - ovel_lv__inv_2
     - Y
     - extracted
     - -
     - -
     - 0.45
     - 0.45
     - -
     - 3.16%
     - 6.05%
     - yes
   * - ovel_lv__nand2_1
     - Y
     - schematic
     - 0.35
     - 2
     - 0.60
     - 0.60
     - as drawn
     - 3.86%
     - 8.22%
     - yes
   * - ovel_lv__nand2_1
     - Y
     - schematic
     - 0.5
     - 2
     - 0.60
     - 0.60
     - as drawn
     - 2.93%
     - 5.80%
     - yes
   * - ovel_lv__nand2_1
     - Y
     - schematic
     - 0.5
     - 1
     - 0.70
     - 0.60
     - longer than drawn
     - 3.84%
     - 7.79%
     - yes
   * - ovel_lv__nand2_1
     - Y
     - extracted
     - 0.35
     - 2
     - 0.60
     - 0.60
     - -
     - 3.86%
     - 8.22%
     - yes
   * - ovel_lv__nand3_1
     - Y
     - schematic
     - 0.35
     - 3
     - 0.65
     - 0.65
     - as drawn
     - 4.71%
     - 8.26%
     - yes
   * - ovel_lv__nand3_1
     - Y
     - schematic
     - 0.5
     - 3
     - 0.60
     - 0.65
     - shorter than drawn
     - 4.73%
     - 8.19%
     - yes
   * - ovel_lv__nand3_1
     - Y
     - schematic
     - 0.5
     - 2
     - 0.70
     - 0.65
     - longer than drawn
     - 4.44%
     - 7.47%
     - yes
   * - ovel_lv__nand3_1
     - Y
     - extracted
     - 0.35
     - 3
     - 0.65
     - 0.65
     - -
     - 4.71%
     - 8.26%
     - yes
   * - ovel_lv__nor2_1
     - Y
     - schematic
     - -
     - -
     - 0.60
     - 0.60
     - as drawn
     - 3.56%
     - 7.35%
     - yes
   * - ovel_lv__nor2_1
     - Y
     - extracted
     - -
     - -
     - 0.60
     - 0.60
     - -
     - 3.56%
     - 7.35%
     - yes
   * - ovel_lv__nor3_1
     - Y
     - schematic
     - -
     - -
     - 0.60
     - 0.60
     - as drawn
     - 3.44%
     - 7.05%
     - yes
   * - ovel_lv__nor3_1
     - Y
     - extracted
     - -
     - -
     - 0.60
     - 0.60
     - -
     - 3.44%
     - 7.05%
     - yes
   * - ovel_lv__oai21_1
     - Y
     - schematic
     - 0.35
     - 4
     - 0.60
     - 0.60
     - as drawn
     - 3.73%
     - 8.04%
     - yes
   * - ovel_lv__oai21_1
     - Y
     - schematic
     - 0.5
     - 4
     - 0.60
     - 0.60
     - as drawn
     - 2.85%
     - 5.69%
     - yes
   * - ovel_lv__oai21_1
     - Y
     - schematic
     - 0.5
     - 3
     - 0.70
     - 0.60
     - longer than drawn
     - 3.74%
     - 7.66%
     - yes
   * - ovel_lv__oai21_1
     - Y
     - extracted
     - 0.35
     - 4
     - 0.60
     - 0.60
     - -
     - 3.73%
     - 8.04%
     - yes
