# Recorded inputs of the AMI file generator

These files are excerpts of the clean-clone sign-off run of commit f0db334, laid out as that run's `build/signoff/nitideye/spec/` folder: the figure lines of the model bench's `command.log` and the head of its `plant.txt` at each corner, and the two slicer lines of each `amp` mismatch sample at tt.

The `edge_shift_ui` line of each `command.log` is invented for the generator's tests, because the model bench of that run did not print the figure yet. A `.ami` generated from this folder is a trial file only.
