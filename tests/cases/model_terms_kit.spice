* model library in the kit's form for tests/test_model_terms.py: the five corner sections share one card file,
* and ss turns the gate tunnelling of its cards on
.lib tt
.param gate_switch = 0
.include model_terms_cards.spice
.endl tt

.lib ss
.param gate_switch = 1
.include model_terms_cards.spice
.endl ss

.lib ff
.param gate_switch = 0
.include model_terms_cards.spice
.endl ff

.lib sf
.param gate_switch = 0
.include model_terms_cards.spice
.endl sf

.lib fs
.param gate_switch = 0
.include model_terms_cards.spice
.endl fs
