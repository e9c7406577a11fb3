# EA power-down current

The first power-down scheme pulled STAGE1 to VSS so that M13 held OUT at VDD, and the ea_open bench read 8.6 uA in power down at tt.
With the tails off, the floating pair conducted from MIRROR through M5, R4 and M4 into the grounded STAGE1, fed by the diode M8.
STAGE1 is now pulled to VDD by M18 and OUT by M19, both gated by PD_B from the cell's own inverter, and the current in power down is 16 nA at tt and 55 nA at ff_hot.
