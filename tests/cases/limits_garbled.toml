[[spec]]
name = "max_output"
min 10
