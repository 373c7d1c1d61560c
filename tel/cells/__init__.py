from . import tel_and2, tel_inv

CELLS = {module.NAME: module for module in (tel_inv, tel_and2)}
