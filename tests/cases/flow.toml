# Cases for flow/figures.py: a timing report as flow/report.tcl writes it, the detailed router's DRC report
# and its log. A case with expect must print exactly those figures; a case with fails must exit non-zero.

[[case]]
name = "routed_clean"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
drc = ""
route_log = """
[INFO DRT-0199]   Number of violations = 92.
[INFO DRT-0199]   Number of violations = 0.
"""
[case.expect]
setup_slack_ns = 22.871
hold_slack_ns = 0.101
route_violations = 0

# The worst corner swapped for both slacks, and negative slacks kept with their sign
[[case]]
name = "worst_at_the_other_corners"
timing = """
hold_slack_ns fast 0.250
setup_slack_ns fast -1.500
antenna_nets 0
setup_slack_ns slow 3.000
hold_slack_ns slow -0.040
"""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
[case.expect]
setup_slack_ns = -1.5
hold_slack_ns = -0.04
route_violations = 0

# Two shorts left by the router and one antenna net
[[case]]
name = "violations_add_up"
timing = """
setup_slack_ns slow 10.0
hold_slack_ns slow 0.5
setup_slack_ns fast 12.0
hold_slack_ns fast 0.2
antenna_nets 1
"""
drc = """
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
violation type: Metal Spacing
	srcs: net7 PIN/VPWR
	bbox = ( 41.0, 12.5 ) - ( 41.1, 12.6 ) on Layer met2
"""
route_log = """
[INFO DRT-0199]   Number of violations = 5.
[INFO DRT-0199]   Number of violations = 2.
"""
[case.expect]
setup_slack_ns = 10.0
hold_slack_ns = 0.2
route_violations = 3

[[case]]
name = "no_timing_report"
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "the timing report is missing"

[[case]]
name = "empty_timing_report"
timing = ""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "the timing report has no figures"

[[case]]
name = "no_fast_hold"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
antenna_nets 0
"""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "the fast corner's hold slack is missing"

[[case]]
name = "garbled_value"
timing = """
setup_slack_ns slow 22.8x1
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "a slack is not a number"

[[case]]
name = "unconstrained"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 1e+30
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "OpenSTA's slack where no path is constrained"

[[case]]
name = "unknown_line"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns typical 20.000
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "a corner that the flow does not time"

[[case]]
name = "twice"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
hold_slack_ns fast -0.500
antenna_nets 0
"""
drc = ""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "a figure given twice"

[[case]]
name = "no_drc_report"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
route_log = "[INFO DRT-0199]   Number of violations = 0."
fails = "the router's DRC report is missing"

[[case]]
name = "no_router_count"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
drc = ""
route_log = "[INFO DRT-0198] Complete detail routing."
fails = "the router's log has no violation count"

[[case]]
name = "drc_report_short"
timing = """
setup_slack_ns slow 22.871
hold_slack_ns slow 0.313
setup_slack_ns fast 24.312
hold_slack_ns fast 0.101
antenna_nets 0
"""
drc = """
violation type: Short
	srcs: net12 net40
	bbox = ( 20.1, 30.2 ) - ( 20.3, 30.4 ) on Layer met1
"""
route_log = "[INFO DRT-0199]   Number of violations = 4."
fails = "the DRC report lists fewer violations than the router counted"
