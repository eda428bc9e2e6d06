# spice (the benches' ngspice runner): a deck given by a relative path was not found

Symptom. benches/spice.py's run, given a deck by a path relative to the working folder
(`run(Path("run/deck.sp"), Path("run/deck.log"))`), failed with "ngspice exited with
code 1" although the deck was there: ngspice was told to open `run/deck.sp` from inside
`run/`. Shown by tests/test_spice_run.py's test_a_deck_named_from_another_folder_runs
on a stand-in ngspice (a shell script that opens its argument from its working
folder, as every program does); no real ngspice was run. No bench met it: each gives
run absolute paths (signoff's run folder, or a path the caller resolved), so no
figure was touched.

Cause. run starts ngspice in the deck's folder (`cwd=deck.parent`, where the deck's
wrdata writes its data) but passed it the whole path as given, so a relative path was
read from that folder a second time.

Fix. run passes the deck's name (`deck.name`), which names the same file from the
deck's own folder for any path, absolute or relative.
