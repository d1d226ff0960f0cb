# OTA layout: latch-up distance in the mirror load

The mirror load is a 3 x 3 checkerboard of two-finger units, 10 um wide and 20 um long a finger, inside one p-tap ring. Magic's deck in the first DRC run (`signoff run signoff/laibex_ota.toml --only drc`) reported seven LU.2 errors, "N-diff distance to P-tap must be < 15.0um", all on the middle row. The middle of that row lay about 17.8 um from the ring, which was the only substrate tap of the block.

A p-tap strip now runs between neighbouring rows of the load and joins the ring's sides, so no n-diffusion of the load lies more than about 7 um from a tap. The block grew by 2 um in height, and the next run passed both decks.

The same fault came back in the supply-side block when the tail went to 8 um of length and four rows. Magic reported five LU.3 errors, "P-diff distance to N-tap must be < 15.0um", along the middle tail row (`signoff run signoff/laibex_ota.toml`). The block now takes the same n-tap strips between its rows, and the next run passed both decks with the area unchanged at 11,140 um².
