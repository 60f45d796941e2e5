CELLS = ["cli_mirror"]
