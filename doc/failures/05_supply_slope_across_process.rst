Supply slope that changes sign with process
===========================================

A ring balanced at tt (worst deviation 1.7% over 1.08 to 1.32 V) deviated 6.3%
at ss, 0 C, where the frequency rose with the supply, and 8.2% at ff, 85 C,
where it fell (schematic, each corner at its nearest trim code).

Cause. With small switches at 0.13 um the starved stages become switch-limited
at ss, 1.08 V, where the thresholds are high and the trim asks for more
current, so they behave like basic stages. At ff they are fully starved and
their slope is strongly positive.

Fix. The integrator and comparator arrangement, with S3 switches at 0.4 um for
a lower threshold. The supply deviation is still limited by the concave shape
of the curves at ss and ff; see the pending list for the figure that is not met.
