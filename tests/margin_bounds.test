# Margin bound tests

package require tcltest
namespace import ::tcltest::*

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases margins_300]
source [file join $root tcl margin_bounds.tcl]
source [file join $here case_tree.tcl]

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance}
}

# Compare to four significant digits, as a printed table gives them.
proc digits {value} {
    format %.4g $value
}

# Bonett's example data, as the DescTools manual (VarCI) quotes it from his paper:
# s = 0.5168 and a 95% interval for the standard deviation of 0.3263 to 1.0841.
# With t(0.975, 7) = 2.3646 the mean's lower end is 16.0575 - 2.3646 x 0.5168 / sqrt(8)
# = 15.6254, and the bound is 15.6254 - 6.4 x 1.0841 = 8.687.
set example {15.83 16.01 16.24 16.42 15.33 15.44 16.88 16.31}

# copy the known run folder and change one file in it
proc run_case {name {replace {}} {remove {}}} {
    global root cases
    set folder [file join $root build tests margins_300 $name sf_hot]
    file delete -force [file dirname $folder]
    copy_case_tree [file join $cases known sf_hot] $folder
    foreach {source target} $replace {
        file copy -force [file join $cases $source] [file join $folder $target]
    }
    foreach target $remove {
        file delete -force [file join $folder $target]
    }
    return $folder
}

proc run_script {args} {
    global root
    set status [catch {exec tclsh [file join $root scripts margins_300.tcl] {*}$args 2>@1} output]
    puts $output
    list $status $output
}

# check the quantiles against the table
# NIST/SEMATECH e-Handbook of Statistical Methods, Section 1.3.6.7.2, column 0.025,
# whose last row (infinite degrees of freedom) gives z.
test z-quantiles {z at 0.95, 0.975 and 0.995 match the table to four digits} -body {
    lmap {probability table} {0.95 1.645 0.975 1.960 0.995 2.576} {
        expr {[digits [bounds::normal_quantile $probability]] == [digits $table]}
    }
} -result {1 1 1}

test t-quantiles {t at 0.975 matches the table to four digits} -body {
    set table {1 12.706 2 4.303 3 3.182 4 2.776 5 2.571 7 2.365 10 2.228 20 2.086
        30 2.042 40 2.021 60 2.000 100 1.984}
    set wrong {}
    foreach {degrees value} $table {
        set quantile [bounds::t_quantile 0.975 $degrees]
        if {[digits $quantile] != [digits $value]} {
            lappend wrong "$degrees: $quantile against $value"
        }
    }
    set wrong
} -result {}

test t-approaches-z {t at 299 degrees of freedom lies between the table's 100 and infinity} -body {
    set quantile [bounds::t_quantile 0.975 299]
    expr {$quantile > 1.960 && $quantile < 1.984}
} -result 1

test quantile-range {a probability outside 0.5 to 1 fails} -body {
    bounds::t_quantile 0.4 10
} -returnCodes error -match glob -result {*between 0.5 and 1*}

# check the statistics against the known answer
test known-sigma-interval {Bonett's interval of the example data} -body {
    set sigma [bounds::sigma $example]
    lassign [bounds::sigma_interval $sigma 8 [bounds::kurtosis $example]] low high
    list [format %.4f $sigma] [format %.4f $low] [format %.4f $high]
} -result {0.5168 0.3263 1.0841}

test known-bound {the mean's interval and the bound of the example data} -body {
    set summary [bounds::summary [bounds::mean $example] [bounds::sigma $example] $example]
    list [near [dict get $summary mean_low] 15.6254 5e-4] [near [dict get $summary point] 12.7500 5e-4] \
        [near [dict get $summary bound] 8.687 1e-3]
} -result {1 1 1}

test trimmed-mean-orders {unequal values trim to the same mean in either order} -body {
    lmap order {-increasing -decreasing} {
        format %.4f [bounds::trimmed_mean [lsort -real $order $example] 0.25]
    }
} -result {16.0975 16.0975}

test summary-orders {the bounds do not depend on the order of the samples} -body {
    set mean [bounds::mean $example]
    set sigma [bounds::sigma $example]
    set first [bounds::summary $mean $sigma [lsort -real -increasing $example]]
    set second [bounds::summary $mean $sigma [lsort -real -decreasing $example]]
    expr {abs([dict get $first bound] - [dict get $second bound]) < 1e-9}
} -result 1

test too-few-samples {four samples are too few for Bonett's interval} -body {
    bounds::summary 1.0 0.5 {1 2 1 2}
} -returnCodes error -match glob -result {*at least 5 samples*}

test equal-samples {samples that are all equal fail} -body {
    bounds::kurtosis {3 3 3 3 3 3}
} -returnCodes error -match glob -result {*all 6 samples are equal*}

# read run folders
test run-known {the known run folder gives the known bounds of both margins} -body {
    set run [bounds::read_run [run_case known]]
    lmap figure {read_snm write_margin} {
        set summary [dict get $run $figure]
        list [dict get $summary count] [format %.4f [dict get $summary sigma_high]] \
            [format %.3f [dict get $summary bound]]
    }
} -result {{8 1.0841 8.687} {8 1.0841 108.687}}

test run-swapped-rows {the rows of values.csv in the other order give the same bounds} -body {
    set run [bounds::read_run [run_case swapped {values_swapped.csv spec/values.csv}]]
    lmap figure {read_snm write_margin} {format %.3f [dict get $run $figure bound]}
} -result {8.687 108.687}

test script-known {the script prints both margins of the known folder} -body {
    lassign [run_script [run_case script]] status output
    list $status [regexp {\| sf_hot, 1.62 V \| read SNM \| 8 \| schematic \| 16.06 \| 0.52 \| [0-9.]+ \| 15.63 to 16.49 \| 0.33 to 1.08 \| 12.75 \| 8.69 \|} $output] \
        [regexp {\| write margin \| 8 \| schematic \| 116.06 .* \| 112.75 \| 108.69 \|} $output]
} -result {0 1 1}

# reject missing and garbled files
test script-no-folder {the script fails without a run folder} -body {
    lindex [run_script] 0
} -result 1

test script-missing-folder {the script fails on a run folder that does not exist} -body {
    lassign [run_script [file join $root build tests margins_300 nothing sf_hot]] status output
    list $status [string match "*run folder * does not exist*" $output]
} -result {1 1}

test values-missing {a run folder without values.csv fails} -body {
    bounds::read_run [run_case no_values {} spec/values.csv]
} -returnCodes error -match glob -result {*values.csv does not exist}

test values-garbled {a value that is not a number fails} -body {
    bounds::read_run [run_case garbled {values_garbled.csv spec/values.csv}]
} -returnCodes error -match glob -result {*read_snm_sigma_sf_hot: the value '0.5l6796' is not a number}

test values-no-header {values.csv without its header fails} -body {
    bounds::read_run [run_case no_header {values_no_header.csv spec/values.csv}]
} -returnCodes error -match glob -result {*does not start with the header*}

test values-missing-row {values.csv without the write margin sigma fails} -body {
    bounds::read_run [run_case missing_row {values_missing_row.csv spec/values.csv}]
} -returnCodes error -match glob -result {*has no row write_margin_sigma_sf_hot}

test values-other-corner {rows taken at another corner than the folder's fail} -body {
    bounds::read_run [run_case other_corner {values_other_corner.csv spec/values.csv}]
} -returnCodes error -match glob -result {*was taken as the mean at ff_hot, not as the mean at sf_hot}

test values-wrong-count {a sample count that the folders do not hold fails} -body {
    bounds::read_run [run_case wrong_count {values_wrong_count.csv spec/values.csv}]
} -returnCodes error -match glob -result {*holds 8 samples at sf_hot and vdd 1.62, but values.csv counts 9}

test sample-missing-log {a sample without its post.log fails} -body {
    bounds::read_run [run_case no_log {} spec/butterfly/sf_hot_vdd_1.62_sample_3/post.log]
} -returnCodes error -match glob -result {*sample_3/post.log does not exist}

test sample-missing-folder {a missing sample folder fails} -body {
    bounds::read_run [run_case no_sample {} spec/butterfly/sf_hot_vdd_1.62_sample_8]
} -returnCodes error -match glob -result {*holds 7 samples*counts 8}

test sample-garbled {a sample figure that is not a number fails} -body {
    bounds::read_run [run_case garbled_log {post_garbled.txt spec/butterfly/sf_hot_vdd_1.62_sample_3/post.log}]
} -returnCodes error -match glob -result {*sample_3/post.log: read_snm_mv '16.2.4' is not a number}

test sample-repeated {a sample that prints a figure twice fails} -body {
    bounds::read_run [run_case repeated_log {post_repeated.txt spec/butterfly/sf_hot_vdd_1.62_sample_3/post.log}]
} -returnCodes error -match glob -result {*sample_3/post.log holds 2 lines of read_snm_mv, not one}

test script-garbled {the script exits non-zero on a garbled file} -body {
    lassign [run_script [run_case script_garbled {values_garbled.csv spec/values.csv}]] status output
    list $status [string match "*margins_300: error:*not a number*" $output]
} -result {1 1}

cleanupTests
