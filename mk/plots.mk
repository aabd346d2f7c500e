# Datasheet plots (outside CI)

# Included by the top Makefile, run from the project root. Each plot comes from a run of its own:
# the read SNM butterfly from benches/snm.sp at fs_hot, the read waveform from a rerun of a signoff
# run folder of the access bench cut to its first read, the figures against corner from that signoff
# run's values.csv. SIGNOFF_RUNS names the signoff run (for instance the last CI run's output).

SIGNOFF_RUNS ?= build/signoff
# commit of the signoff run in SIGNOFF_RUNS, which the read and corner plots name
SIGNOFF_COMMIT ?= $(error set SIGNOFF_COMMIT to the commit of the signoff run in $(SIGNOFF_RUNS))
PLOTS_ACCESS_RUN ?= $(SIGNOFF_RUNS)/gombit/spec/access/tt
PLOTS_WORK := build/sizing/plots

.PHONY: plots
plots: netlists | venv
	$(PYTHON) scripts/plot_datasheet.py butterfly doc/snm_butterfly.png --corner fs_hot --run $(PLOTS_WORK)/snm_fs_hot
	$(PYTHON) scripts/plot_datasheet.py read doc/read_waveform.png $(PLOTS_ACCESS_RUN) --run $(PLOTS_WORK)/read --commit $(SIGNOFF_COMMIT)
	$(PYTHON) scripts/plot_datasheet.py corners doc/read_access_corners.png $(SIGNOFF_RUNS)/gombit/spec/values.csv --commit $(SIGNOFF_COMMIT)
