from . import tel_inv

CELLS = {module.NAME: module for module in (tel_inv,)}
