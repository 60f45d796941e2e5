import cli_missing_dependency

CELLS = {"cli_mirror": cli_missing_dependency.mirror}
