# Coaxtune design notes

Each design failure met while building the circuit: symptom, cause, fix. A
limit still missed after three recorded attempts stays in signoff/pending with
its attempts listed here. Figures name the run that made them; all are from
the schematic (ngspice, kit models) unless a note says otherwise.

