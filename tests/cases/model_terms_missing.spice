* model library whose tt section includes a card file that is not there
.lib tt
.include model_terms_nowhere.spice
.endl tt
