// Comparison of two frequency series, one point a reference cycle: the transistor loop's
// reference-cycle-averaged VCO frequency (pasco_measure refavg) against the loop model's time
// series (pasco_model series=FILE), aligned in time, over a window.
//
// A series file holds one point a line: whitespace-separated numbers, the time in the first
// column and the value in column COL (counted from 1); blank lines and lines that begin with
// '#' are skipped. Every other line must hold the same number of fields, each a finite number,
// and the times must rise strictly. The time column is multiplied by TIME_SCALE (1e-6 for the
// model's microseconds).
//
// The comparison: series A is the reference (the transistor loop), B the one compared with it
// (the model). B's times are moved by SHIFT (s) to A's time base. Over A's points with a time
// in [FROM, TO], each must have exactly one of B's points within TOL of its time (TOL below
// half of B's smallest spacing there, so a match is unique), and the differences d_k = f_B - f_A
// give
//   rms_diff  = sqrt(mean(d_k^2)),  max_diff = the largest |d_k| (and A's time of it),
//   mean_diff = mean(d_k) (positive: B above A),
//   a_peak    = the A point's error f_A - TARGET that is largest in size (signed), b_peak the
//               same for B's matched points,
//   rms_share = rms_diff / |a_peak|, max_share = max_diff / |a_peak|: the disagreement as a
//               share of the largest frequency error of series A in the window.
// A's points must cover the window: at least MIN_POINTS of them, and no gap (from FROM to the
// first point, between points, from the last point to TO) longer than 1.5 times the median
// spacing of A's points in the window, so that a missing cycle or a series that stops early is
// a fault, not a figure from part of the window. An A series that never leaves TARGET (a_peak
// zero) gives no share: a fault. Every fault throws pasco::MeasureError naming the file.
#pragma once

#include <cstddef>
#include <string>
#include <vector>

#include "pasco_measure.h"

namespace pasco {

struct Series {
    std::string path;
    std::vector<double> t;  // s, strictly rising
    std::vector<double> v;
};

// Reads PATH's time column and column COL (COL >= 2).
Series read_series(const std::string& path, int col, double time_scale);

struct SeriesComparison {
    std::size_t points = 0;
    double rms_diff = 0, max_diff = 0, max_diff_at = 0, mean_diff = 0;
    double a_peak = 0, a_peak_at = 0, b_peak = 0, b_peak_at = 0;
    double rms_share = 0, max_share = 0;
};

SeriesComparison compare_series(const Series& a, const Series& b, double shift, double from, double to, double tol,
                                double target, std::size_t min_points = 3);

// The subcommand `pasco_measure compare` (measure/pasco_measure_main.cpp hands it ARGV whole):
//
//   compare FILE_A --with FILE_B --target HZ --from T0 --to T1 [--shift S] [--tol S]
//           [--a-col K] [--b-col K] [--a-time-scale X] [--b-time-scale X] [--min-points N]
//           [--step HZ]
//
// FILE_A's points in [T0, T1] against FILE_B's, B's times (times its scale) moved by S
// (default 0); TOL defaults to a quarter of A's median spacing in the window; the columns
// default to 2, the scales to 1, MIN_POINTS to 3. Prints
//   points = N
//   rms_diff_pct = X      rms of f_B - f_A over |A's peak error|, in %
//   max_diff_pct = X      largest |f_B - f_A| over |A's peak error|, in %
//   rms_diff_ppm = X, max_diff_ppm = X, mean_diff_ppm = X   the same against TARGET, in ppm
//   max_diff_at_s = T     A's time of the largest difference
//   a_peak_error_ppm = X, a_peak_at_s = T   A's largest error against TARGET (signed) and its time
//   b_peak_error_ppm = X, b_peak_at_s = T   B's, over its matched points
// and with --step HZ (a frequency step's size in Hz, not 0; its sign does not count: the loop
// bench's fractional-word step, N_F's change times f_ref):
//   step_hz = X           the step as given
//   step_rms_diff_pct = X, step_max_diff_pct = X   rms and largest |f_B - f_A| over |HZ|, in %
// Exit status: 0 with the figures; 1 a fault in the data (message on stderr naming the file,
// nothing on stdout); 2 a usage error.
int series_compare_main(int argc, char** argv);

}  // namespace pasco
