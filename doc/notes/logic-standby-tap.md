The plan asks the standby search for the tap nearest vtune, so that the start error is at most half a tap. The comparator can only say whether vtune is above or below the tap it is given, so four comparisons place vtune between two neighbouring taps and cannot tell which of them is nearer.

We park on the lower tap of the pair. The start error is then up to one tap (37.5 mV, 0.32% at 310 MHz/V) instead of half a tap. A half tap needs a comparator threshold half a step above each tap, or a midpoint ladder, in the preset. The relock figure of the model should be read with the larger start error until one of these is built.
