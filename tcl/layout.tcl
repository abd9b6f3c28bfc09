# layout: writes the Magic Tcl layout script of a variant (owned by the layout work; stub for now)
namespace eval layout {
    proc write {p dir} { file mkdir $dir }
}
