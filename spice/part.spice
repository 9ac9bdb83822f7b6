* The part's trim code: the code that the trim procedure returns at tt on the extracted core.
* Every bench runs the part at it unless its row names another code; ossicle/sim.py reads it here.
.param part_code=1
