# Array units 4.5% large once drawn

The first drawing of int1 used array units of 15.66 um, which the kit's model gives as 0.5 pF. With every cdc bench on the extracted int1, mean128 at tt read -0.062 at 1.5 pF and a gain 4.3% low, 4.1, 6.2 and 8.4% of full scale at 1.0, 1.5 and 2.0 pF against the 2% row. The extraction holds 67.5 fF between sense and offplate beside the three Coff units and 45.8 fF between sense and refplate beside the two Cref units. A lone unit from the kit's generator, extracted by Magic alone, shows the same 22.3 fF between its plates, from the top-plate contact over the bottom plate. Every unit carried it, so the ratios held, but Coff and Cref grew against the sensor, whose capacitance is fixed.

Each unit is now drawn at 15.32 um, where the model gives 478.6 fF and the extraction adds 21.4 fF, 500 fF in all. mean128 on the extracted int1 at tt then reads 0.20, 0.11 and 0.16% of full scale at 1.0, 1.5 and 2.0 pF. The schematic int1 carries the drawn size, so that LVS matches, and its own units read 4.3% low where the schematic is simulated alone.
