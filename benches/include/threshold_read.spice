* A fast step of light at {read} trips the threshold stage, so that a deck can read the threshold current after
* the window that it counts. A deck with no read puts {read} past the end of its run.
iread pd 0 pwl(0 0 {read} 0 {read + 10u} {10*ibg}) $ trips the stage at least four times over at tt
