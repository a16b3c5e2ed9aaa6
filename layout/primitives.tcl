# DRAWING PRIMITIVES
# Coordinates are in um and snap to the 5 nm grid.
namespace eval core {
    namespace path {::tcl::mathop ::tcl::mathfunc}
}

proc core::grid {value} {
    return [format %.3f [/ [round [* $value 200.0]] 200.0]]
}

proc core::rect {layer x1 y1 x2 y2} {
    box values [grid [min $x1 $x2]]um [grid [min $y1 $y2]]um [grid [max $x1 $x2]]um [grid [max $y1 $y2]]um
    paint $layer
}

# Vias from metal $from up to metal $to over one rectangle; Magic places the cuts.
# TopVia1 is drawn 0.32 um inside the rectangle, because Magic keeps only
# 0.1 um around its cuts and TopMetal1 must enclose them by 0.42 um.
proc core::vias {from to x1 y1 x2 y2} {
    for {set level $from} {$level < $to} {incr level} {
        if {$level == 5} {
            rect m5 $x1 $y1 $x2 $y2
            rect m6 $x1 $y1 $x2 $y2
            rect via5 [+ $x1 0.32] [+ $y1 0.32] [- $x2 0.32] [- $y2 0.32]
        } else {
            rect via$level $x1 $y1 $x2 $y2
        }
    }
}

# A cell with its origin at ($x, $y), optionally rotated.
proc core::put {cell x y {orient ""}} {
    box values [grid $x]um [grid $y]um [grid $x]um [grid $y]um
    if {$orient eq ""} {
        getcell $cell child 0 0
    } else {
        getcell $cell $orient child 0 0 parent [grid $x]um [grid $y]um
    }
}
