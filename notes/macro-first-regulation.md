# First macro runs miss the output at code 8

The first whole-macro runs of the regulate deck (code 8, 5 uA, from PD release, schematic) settled
at 2.61 V (+4.40%) at tt and at 3.01 V (+20.6%) at ss_cold, with READY high in both.

At tt the amplifier alone, with the pass device and a 12 uA load on VREG, balances with FB within
1 mV of REFSS, and at DC the divider gives FB/TOP = 0.4802 at code 8 with TOP 1.2 mV below VOUT,
while the soft start settles at 1.200 V. The trim decode of the logic on transistors selects SEL8.
The error therefore arises in the closed loop, not in a block's DC balance. A limit cycle in the
loop (whose stability has not been simulated) or the amplifier's slew limits are the first
suspects; at ss_cold the amplifier slews at only 0.85 V/us and its input pair has the least
headroom.

The iq run at tt (same start, 5 uA) averaged 2.40 V over 12 to 14 us, while the regulate run averaged
2.61 V over 10 to 12 us, so the output is still moving or cycling at that time.

The ripple deck at tt measured 82.6 mV peak to peak over 12 to 14 us, four times the limit, which also
points at a loop that has not settled rather than at the pump's own ripple (2.3 mV in the pump bench).

Not fixed yet. The next step is a probe run that saves NG, VREG, REFSS and FB over the settled
part, followed by the loop bench at tt and ss_cold.
