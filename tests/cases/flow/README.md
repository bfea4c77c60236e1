# Flow report cases

timing_slow.rpt and timing_fast.rpt were written by flow/run.sh, through flow/corner_timing.tcl, in the
`signoff sim signoff/nelvane.toml sequencer_flow --corner typical` run given under Sequencer flow in the
project's README. route_drc.rpt is written by hand in the format of the detailed router's DRC report, since
the routed sequencer leaves that report empty.
