# the typical corner alone, for case runs of the characteriser and the report
[[corner]]
name = "tt_025C_3v30"
process = "tt"
vdd = 3.3
temp = 25
