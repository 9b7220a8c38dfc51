* square-law stack that needs gmin stepping
* Both elements carry k*v*|v| with no conductance at zero bias, so the middle
* node is floating at the first Newton step and the matrix is singular there.
* The stack is symmetric, so v(top) = 2*v(middle) and k*v(middle)^2 equals
* the current in rload.

vsupply supply 0 10
rload supply top 100k
bupper top middle i=1e-4*v(top,middle)*abs(v(top,middle))
blower middle 0 i=1e-4*v(middle)*abs(v(middle))
.end
