* a dac schematic whose ports are not the datasheet's, for the datasheet tests
.subckt dac D1 D2 D3 D4 D5 D6 D7 D8 D9 D10 D11 D12 D13 D14 D15 OUTN OUTP IREF AVDD VDDL VSS
.ends
