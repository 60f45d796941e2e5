from loupgen.primitives import mirror

CELL = {"cli_mirror": lambda: mirror("cli_mirror", "nmos", w=2000, l=1000, fingers=2, ratios=(2,))}
