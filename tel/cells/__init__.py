from . import sr2tel_x1, tel_and2, tel_dffr, tel_inv

CELLS = {module.NAME: module for module in (tel_inv, tel_and2, sr2tel_x1, tel_dffr)}
