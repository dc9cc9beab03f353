# P and N node tracks side by side

The first channel put each node's P and N tracks next to each other, with one vss shield between them and the drive lines. The extraction gave 11.1 fF between the P and N tracks of a node and 3.2 fF more to ground on every N node than on its P node, because only the N track had the shield as a neighbour. An unequal p on the two sides moves the two ladders' weights apart, which the compensation pieces can't correct. Each node track now runs between two vss shields of its own. The P and N sides then agree within 0.5 fF and the mirror coupling fell to 4 fF, for 1.6 um more width in every channel.
