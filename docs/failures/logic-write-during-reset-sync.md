# logic: a channel written right after reset was lost

Symptom. In the logic bench (benches/logic.py, model, every parameter set) the runs
at channels 20 and 24 calibrated for channel 28: band_nearest, gain_code and
reg_chan_range failed; m stayed 28.

Cause. The bench wrote CHAN on the first ref_buf edge after rst_n rose. The
registers leave reset through the reset synchroniser (eclap_rstsync), on the second
ref_buf edge after rst_n, so that every register of the domain is released on one
edge; a write before then is lost.

Fix. The register map (eclap_regs.sv's header) states that the registers take
writes from the second ref_buf edge after rst_n rises, and the model's runs wait
three edges before the first write. The bench's reg_chan_range check and its band
check at channels 20 and 24 catch a lost write.
