# NMOS rows missing from the gm/ID table

doc/tables/gmid.csv first held PMOS rows only. In tools/tables.py each NMOS drain was tied straight to the drain supply while its ammeter ran to a floating node, so every NMOS current read zero and its rows were dropped. The drains now connect through their ammeters, and the table holds both device types.
