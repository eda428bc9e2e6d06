# ring: the band search put N = 28 at ss at the bottom of the control window

Symptom. `signoff sim signoff/eclap.toml model --corner ss -j 1` on commit f86b230 (the
ring with both edges starved and a 14 fF fixed capacitor; schematic) failed at N = 28:
"ASSERT vctl_window: vctl = 0.1996 V outside the control window"; the logic had taken
band 0 and locked at 0.2052 V. N = 25 locked at 0.226 V and N = 20 at 0.242 V.

Cause. The logic's band search counts each band at P_MID (0.322 V at ss, the precharge
being a ratio of vdd) over 64 reference cycles and keeps the faster of the two bands
around the channel while (count_fast - 64) <= (64 - count_slow); with whole counts it
takes the faster band for a channel up to about 0.62 of a band step below it. On that
ring band 0 reached 8.37 GHz at ss 125 C and stepped 12.9 % to band 1 at P_MID; 7.0 GHz
lay 0.62 of that step below band 0, which its curve reaches only at 0.205 V (an
emulation of the search on the oscillator bench's tuning curves of the same commit at
ss 125 C, a scratch script, gave the model's band at every channel and its lock
voltages within 0.01 V). The former ring's
worst case was as close (0.206 V for a channel at that place of the 0-1 step at tt,
the same emulation on commit ea75d11's curves); its band 0 at ss ended at 7.64 GHz, so
N = 28 fell inside it.

Fix. A 19 fF fixed capacitor on n1 and n2 (was 14): band 0 at ss 125 C spans 6.40 to
7.69 GHz (range_high 7.687 GHz, 9.8 % above the limit, the former ring's margin), its
step to band 1 at P_MID is 12.0 %, and the model at ss locks every channel at 0.260 V or
above (figures in analog/ring.sp's header). What is left is the search's own reach: a
channel at the worst place of the 0-1 step would lock at 0.213 V at ss 125 C and
0.233 V at tt 25 C (the emulation on commit 2b80c91's curves), as on the former ring;
a band search that compared the predicted lock voltages instead of the counts at P_MID
would remove it, in the logic.
