//! Liberty: the kit's shipped header and grids as read (`read`), and the library vicorner
//! writes (`write`). Units at this boundary: time ns, capacitance pF, voltage V, temperature
//! degrees Celsius, as the kit's header declares (the reader refuses other units).

pub mod read;
pub mod write;

/// Thresholds in percent of the supply, as the Liberty header names them.
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Thresholds {
    pub input_threshold_pct_rise: f64,
    pub input_threshold_pct_fall: f64,
    pub output_threshold_pct_rise: f64,
    pub output_threshold_pct_fall: f64,
    pub slew_lower_threshold_pct_rise: f64,
    pub slew_upper_threshold_pct_rise: f64,
    pub slew_lower_threshold_pct_fall: f64,
    pub slew_upper_threshold_pct_fall: f64,
    pub slew_derate_from_library: f64,
}

/// A `lu_table_template` of the kit's header.
#[derive(Debug, Clone, PartialEq)]
pub struct Template {
    pub name: String,
    /// "lu_table_template" or "power_lut_template"
    pub group: String,
    pub variable_1: String,
    pub variable_2: Option<String>,
    pub index_1: Vec<f64>,
    pub index_2: Option<Vec<f64>>,
}

/// What the writer copies unchanged from the kit's header.
#[derive(Debug, Clone, PartialEq)]
pub struct Header {
    /// Library name of the shipped file, e.g. sg13g2_stdcell_typ_1p20V_25C.
    pub name: String,
    pub time_unit: String,               // "1ns"
    pub voltage_unit: String,            // "1V"
    pub current_unit: String,            // "1uA"
    pub pulling_resistance_unit: String, // "1kohm"
    pub leakage_power_unit: String,      // "1pW"
    /// capacitive_load_unit (1,pf): value and unit
    pub capacitive_load_unit: (f64, String),
    pub thresholds: Thresholds,
    pub templates: Vec<Template>,
    /// nom_voltage of the shipped file (V): the shipped corner's, never written (DR-O6).
    pub nom_voltage: f64,
    /// nom_temperature of the shipped file (C).
    pub nom_temperature: f64,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum Direction {
    Input,
    Output,
}

#[derive(Debug, Clone, Copy, PartialEq, Eq, serde::Serialize, serde::Deserialize)]
pub enum TimingSense {
    PositiveUnate,
    NegativeUnate,
    NonUnate,
}

impl TimingSense {
    pub fn liberty(&self) -> &'static str {
        match self {
            TimingSense::PositiveUnate => "positive_unate",
            TimingSense::NegativeUnate => "negative_unate",
            TimingSense::NonUnate => "non_unate",
        }
    }
}

/// A 2-D table: values[i][j] at index_1[i] (input transition, ns), index_2[j] (load, pF).
#[derive(Debug, Clone, PartialEq, serde::Serialize, serde::Deserialize)]
pub struct Table {
    pub index_1: Vec<f64>,
    pub index_2: Vec<f64>,
    pub values: Vec<Vec<f64>>,
}

/// One `timing ()` group as the kit ships it (read side).
#[derive(Debug, Clone, PartialEq)]
pub struct KitTiming {
    pub related_pin: String,
    pub timing_sense: Option<TimingSense>,
    pub timing_type: Option<String>,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Template name of the delay tables, e.g. TIMING_DELAY_7x7ds1.
    pub template: String,
    /// cell_rise, rise_transition, cell_fall, fall_transition, where present.
    pub cell_rise: Option<Table>,
    pub rise_transition: Option<Table>,
    pub cell_fall: Option<Table>,
    pub fall_transition: Option<Table>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitPin {
    pub name: String,
    pub direction: Direction,
    pub function: Option<String>,
    pub capacitance: Option<f64>,
    pub timings: Vec<KitTiming>,
}

/// A cell of the shipped Liberty: what vicorner takes from it is the pin list, function,
/// area and the grid (index_1, index_2) of its timing tables; the tables' values are read
/// only to compare with (reports), never written.
#[derive(Debug, Clone, PartialEq)]
pub struct KitCell {
    pub name: String,
    pub area: f64,
    pub pins: Vec<KitPin>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct KitLibrary {
    pub header: Header,
    pub cells: Vec<KitCell>,
}

/// The corner a written library stands for.
#[derive(Debug, Clone, PartialEq)]
pub struct CornerInfo {
    /// Corner name of the specification, e.g. typ_1p20V_25C.
    pub name: String,
    /// nom_process value written (1 for every process, as the kit writes).
    pub nom_process: f64,
    /// Supply in V.
    pub voltage: f64,
    /// Temperature in degrees Celsius.
    pub temperature: f64,
}

/// One written `timing ()` group.
#[derive(Debug, Clone, PartialEq)]
pub struct ArcModel {
    pub related_pin: String,
    pub timing_type: String, // "combinational"
    pub timing_sense: TimingSense,
    pub when: Option<String>,
    pub sdf_cond: Option<String>,
    /// Template the tables refer to (one of Header::templates), whose index_1 and index_2
    /// are the tables' own.
    pub template: String,
    pub cell_rise: Table,
    pub rise_transition: Table,
    pub cell_fall: Table,
    pub fall_transition: Table,
}

#[derive(Debug, Clone, PartialEq)]
pub struct PinModel {
    pub name: String,
    pub direction: Direction,
    /// Output function in Liberty syntax.
    pub function: Option<String>,
    /// Input pins: pF.
    pub capacitance: Option<f64>,
    pub rise_capacitance: Option<f64>,
    pub fall_capacitance: Option<f64>,
    /// Output pins: pF (the grid's largest load).
    pub max_capacitance: Option<f64>,
    pub timings: Vec<ArcModel>,
}

#[derive(Debug, Clone, PartialEq)]
pub struct CellModel {
    pub name: String,
    pub area: f64,
    pub pins: Vec<PinModel>,
}

/// Everything one written library holds.
#[derive(Debug, Clone, PartialEq)]
pub struct LibraryModel {
    /// Library name, e.g. vicorner_sg13g2_typ_1p20V_25C.
    pub name: String,
    /// Text of the `comment` attribute: generator, anchors, flags.
    pub comment: String,
    pub header: Header,
    pub corner: CornerInfo,
    pub cells: Vec<CellModel>,
}
