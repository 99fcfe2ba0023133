#pragma once
namespace imslice::synth {
int synth_main(int argc, char** argv);  // argv excludes "imslice synth"
}
