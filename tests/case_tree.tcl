# Case folders that stand for signoff's run folders
#
# The cases keep each log that signoff would write as NAME.txt, so that no
# committed file passes for the log of a real run. A test copies the case
# folder under build/tests and gives each .txt file the .log name that the
# script under test reads.

proc rename_case_logs {folder} {
    foreach path [glob -nocomplain -directory $folder *] {
        if {[file isdirectory $path]} {
            rename_case_logs $path
        } elseif {[file extension $path] eq ".txt"} {
            file rename $path "[file rootname $path].log"
        }
    }
}

# copy the case folder SOURCE to TARGET, emptied first, and return TARGET
proc copy_case_tree {source target} {
    if {![file isdirectory $source]} {
        error "copy_case_tree: no case folder $source"
    }
    file delete -force $target
    file mkdir [file dirname $target]
    file copy $source $target
    rename_case_logs $target
    return $target
}
