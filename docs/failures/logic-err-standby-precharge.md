# logic: standby was ignored in S_ERR, the precharge ladder left on

Symptom. With CTRL.standby written in S_ERR the sequencer stayed as it was, with pen
high (rtl/eclap_seq.sv on commit b9c7fc5: standby acted "from any state but S_ERR",
and S_ERR's safe codes set pen every cycle), so a part parked in standby after a
failed calibration kept the precharge ladder drawing about 67 uA (analog/prechg.sp's
header) with the ring, the divider and the aid pump already off.

Cause. S_ERR holds the control voltage inside its window with the precharge at P_MID,
so that a later start begins from a known level; nothing turned that off for standby.

Fix. In S_ERR pen follows standby (pen low while CTRL.standby is high); the state
stays S_ERR and cal_err stays until recal or a CHAN write, as before. The filter then
floats, and with the ring stopped the main path pumps it up by its saturated charge a
cycle (0.052 mV a cycle in the model's nominal set); the next start's precharge
(S_PRE0) removes that. Bench logic's check err_standby (scenarios calerr, acqmax,
realign and lolcount: 64 cycles of standby in S_ERR with pen low, S_ERR and cal_err,
then pen high again) passes in all five runs (`signoff sim signoff/eclap.toml logic
--corner tt -j 1 --out build/signoff/logic_w4`, working tree after commit 758dd70; model).
