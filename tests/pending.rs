// ---------------------------------------------------------------------------
// pending.rs    no accuracy gate on the pending list
// ---------------------------------------------------------------------------

use btikit::pending::{check, parse};

#[test]
fn project_pending_list_holds_no_accuracy_check() {
    let text = std::fs::read_to_string("signoff/pending").expect("signoff/pending must exist");
    let rows = check(&text).unwrap();
    assert!(rows > 0);
}

#[test]
fn signoff_accuracy_checks_are_refused() {
    assert!(check("bti:arcs  tables off by 7 %\n").is_err());
    assert!(check("bti:arcs:sg13g2_inv_1/typ_1p20V_25C/cell_rise  off\n").is_err());
    assert!(check("bti:reference  median 31 %\n").is_err());
}

#[test]
fn project_accuracy_items_are_refused() {
    for key in [
        "bti:ring:playback",
        "bti:constraints:class_bound",
        "bti:paths:timed_paths",
        "bti:x:Kit_Median",
        "bti:goals:kit_median_error_typ_1p20V_25C_plain_pct",
        "btikit:paths:worst_error",
        "btikit:ring:unseen_points",
    ] {
        assert!(check(&format!("{key}  missed\n")).is_err(), "{key}");
    }
}

#[test]
fn parts_not_built_pass() {
    let text = "# comment\n\nbti:liberty:sg13g2_dfrbp_1/typ_1p20V_25C/present  not built\nbti:ring:table  not built\n";
    assert_eq!(check(text).unwrap(), 2);
}

#[test]
fn garbled_rows_fail() {
    assert!(parse("bti:ring:table\n").is_err());
    assert!(parse("justaword  reason\n").is_err());
    assert!(parse("bti::x  reason\n").is_err());
}
