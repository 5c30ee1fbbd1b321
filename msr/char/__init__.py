"""Liberty characterisation with ngspice: cell descriptions (model), benches (sim), Liberty (liberty)."""
