CELLS = {"cli_mirror": "mirror"}
