# An RST list-table from a header row and body rows.
proc table {header rows} {
    set lines [list ".. list-table::" "   :header-rows: 1" ""]
    foreach row [concat [list $header] $rows] {
        set first 1
        foreach item $row {
            lappend lines [string trimright [expr {$first ? "   * - $item" : "     - $item"}]]
            set first 0
        }
    }
    lappend lines ""
    return $lines
}
