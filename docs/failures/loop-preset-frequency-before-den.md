# loop: the preset's frequency took in the ring's edges before den

Symptom. The preset's checks of bench loop read the ring 61 to 117 ppm faster than
it runs with its divider, which is how it runs in the loop run: in the 13 checks of
CI's six loop runs of commit 8da85fd (tt, ss, ff at N = 20 and 28; schematic), the
mean from the 3rd ring edge after ren to the end of the run against the mean from
the 2nd edge after den (both read again from the checks' waveforms,
preset_check*.txt). At ff, N = 20, the last check read -90 ppm where the ring ran
-183 ppm, against a tolerance of 200 ppm. Shortening the checks (to save CPU) would
have made it worse: 5 or 6 of the mean's periods come before den, and with the same
checks cut at N + 12 periods after den the error grows to 116 to 220 ppm.

Cause. The bench. Each check starts the ring by ren and the divider by den some 8
ring edges later, and took the mean frequency from the 3rd edge after ren to the
end. The stopped divider loads the ring less: before den the ring ran 0.085 to
0.138 % faster than after it in those checks.

Fix. A check's frequency is the mean from the 2nd ring edge after den to its last
edge (loop_measure.preset_frequency, which fails with fewer than N periods), and a
check runs to N + 12 ring periods after den, not 2N + 24: long enough for the
divider's trigger edge (15 or 16 ring edges after den in all six runs) and N + 9
periods of the ring with its divider running (benches/loop.py, preset stage 1b).
Read from the same waveforms cut so, that mean lies within 5.5 ppm of the same mean over each
whole check (N + 9 periods against 2N + 21), and every last check still reads
within 200 ppm (-186 ppm at ff, N = 20, the closest), every earlier one outside it,
and the trigger edge inside the shorter run; the secant steps' control voltages
move with the readings, by about 0.1 mV.
