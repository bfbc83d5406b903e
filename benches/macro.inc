* TREMA macro on its board
* A deck that includes this file drives supply, test_level, sel0_level and sel1_level,
* instantiates the macro and chooses the vref load.

* supply through the board
Rsupply supply vdd 2

* untrimmed code 1000
Xtrim3 trim3 vdd vdd 0 pin
Xtrim2 trim2 0 vdd 0 pin
Xtrim1 trim1 0 vdd 0 pin
Xtrim0 trim0 0 vdd 0 pin

* test pins from the tester's levels
Xtest test_en test_level vdd 0 pin
Xsel0 sel0 sel0_level vdd 0 pin
Xsel1 sel1 sel1_level vdd 0 pin

* tester at the pad
Xtester pad 0 tester
