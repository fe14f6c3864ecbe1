# Undersized Miller fault on the drawn CSA

## What failed

The planted fault undersized_miller gives the Miller units CC0 to CC3 of hacro_csa a side of
4.08 um instead of 40.8 um. It used to patch cells/hacro_csa.sch alone and rebuild the netlists.
Once the channel configuration simulated the CSA from its merged extraction, the patched schematic
no longer matched the unchanged layout. signoff then refused the extraction as "not an extraction
of this cell", and csa_phase_margin came out not measured, which does not count as a catch.

## Fix

The patch now makes the slip on the drawn cell as well. In layout/hacro_csa.tcl it places the four
units at a pitch of the side plus 1.2 um, so that their bottom plates still touch, and it derives
the two metal6 straps and both plate pins from the side. Shrinking only the `cap` side would have
left the straps and pins off the small plates. The small array is centred where the full-size one
was, which keeps the two metal3 plate wires clear of the channel tracks that end at the power
trunks. The fault's build is now `make netlists layout pex`. The product's schematic and layout are
unchanged.

## Runs

The patch was applied with `patch -p1` to a copy of commit c692693 and built there with
`make netlists layout pex`. Every figure is from the extracted CSA.

| Command in the patched copy | Result |
|---|---|
| `signoff run signoff/hacro_csa.toml --only lvs,pex` | both pass, so the layout matches the patched schematic |
| `signoff run signoff/hacro_csa.toml --only drc` | pass |
| `signoff sim signoff/hacro.toml csa_loop --corner tt` | phase margin -50.08 deg, unity gain at 91.9 MHz |
| `signoff sim signoff/hacro.toml csa_loop --corner ss_cold,ff_hot` | -51.49 and -48.63 deg |

Without the patch, csa_loop at tt gives 96.50 deg (unity gain at 5.5 MHz). The extraction of the
patched layout holds the four units as 4.08 um cap_cmim devices between CZ and OUT.

The faults check was started once, with `-j 2`, on an unpatched copy whose configuration held this
fault alone. Inside it, signoff planted the patch in its own copy, built it with
`make netlists layout pex` and ran csa_phase_margin, which was missed at all three corners (-51.49
to -48.63 deg). The same check also runs the whole spec group on a clean copy, channel benches
included, and that run was stopped after about a minute and a half, so the faults check gave no
verdict. It has not been run on the full channel configuration.
