* no subcircuit at all

