# LENGTH STUDY
.PHONY: length-study
length-study:
	tclsh tools/length_study.tcl
