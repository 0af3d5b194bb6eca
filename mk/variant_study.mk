# VARIANT STUDY
# JOBS sets how many signoff runs go at once.
.PHONY: variant-study
variant-study:
	tclsh tools/variant_study.tcl $(if $(JOBS),-jobs $(JOBS))
